Design notes
============

Failures met while building the column, each with its cause and the fix
that went in. Up to the section on the drawn core every figure is from the
schematic, and from there on every figure is from the extracted core with
the rest of the column on its schematic, unless marked. Unless a commit is
named, a figure comes from a hand run or a ``signoff sim`` run at the
corner named, made while the design was still changing, so it describes
the failure and not the current design. The current figures are in the
README.

Photodiode junction
-------------------

- The kit's ``dantenna`` diode of 16 um² leaked 0.2 nA at 27 C even at
  0.1 V reverse bias. That discharges a 10 fF node at 13 mV/us, so a dark
  pixel read as bright.
- The bench photodiode then became the drain of an off ``sg13_hv_nmos``
  (w=25u l=2u ng=2), about 10 fF at 2.3 V. Its channel leakage at 85 C
  was far above the 6 pA we had estimated: a hand run with the reset PMOS
  off gave a droop of 60 mV at ss, 145 mV at tt and 376 mV at ff over
  100 us. Dark rows at fast-hot conditions stepped 0.1 to 0.4 V, and the
  x4 full-scale row of the readout stepped 254 mV at ss_hot, over the
  250 mV swing.
- The junction is now a 2.5 um cap_cmim (about 10 fF, no leakage) with a
  dark current of its own, 10 fA at 85 C doubling every 7 C. With the
  reset PMOS the same hand run drooped by -0.4 mV over 100 us at each
  process corner, the junction leakage of the PMOS drain, against the
  1 mV a whole bench allows.
- The bright-to-dark leak measure divided by the nominal gain, so a gain
  error times the difference of two dark steps read as leak. It now fits
  gain and offset to the reference and bright rows, and a test plants a
  0.4 % gain error with dark steps of 0.1 and 0.3 V.

Operating point under co-simulation
-----------------------------------

- The operating point failed in every whole-column bench. At the operating
  point the d_cosim outputs of the sequencer are all low, so auto-zero and
  both sampling switches are open and the summing nodes, the column-side
  plates and the CMFB capacitors have no DC path.
- The sequencer now resets into auto-zero with s_sig, s_rst, cm1 and cm2
  closed, which leaves no node floating. The benches start from zero
  (``uic``) and the 0.9 us of reset sets every node before the first row.
- The release of rst_n first coincided with a clock edge, which ngspice
  resolved either way. It now falls between edges, at 0.9 us.

Summing-node common mode between the two samples
------------------------------------------------

- A dark x1 row read -16 to -20 mV and every row read 25 to 30 mV low
  (gain 0.88 at x1 and 3.41 at x4), although the amplifier's gain in the
  hold was about 30000. The summing-node common mode rose by 30 mV between
  s_sig opening (clock 20) and s_rst opening (clock 46), and that move
  enters the held output exactly like signal.
- The cause was the last CMFB refresh. cm2 opened at clock 18, kicked the
  output common mode by about 25 mV, and the common-mode loop in
  auto-zero settled with a time constant near 1 us.
- The refresh now ends at clock 8 (cm1 in clocks 1 to 3, cm2 in clocks
  5 to 7). The readout run at tt then gave 0.43 %FS and the gain run at tt
  gave 1.0003 and 4.024.

Common-mode loop and CMFB charge injection
------------------------------------------

- Moving the refresh was not enough at every corner. The common-mode
  loop in auto-zero settled with a time constant near 1 us, because the
  50 fF hold capacitors were divided by the gates of the 3u/4u CMC sinks
  (gm/Id about 11), and each refresh kicked the output common mode by
  about 75 mV. Repeated refreshes left it 110 to 128 mV above VCM, since
  tgate injection into 15 fF switched capacitors does not cancel.
- The sinks now run in weak inversion (8u/1u), two thirds of the tail
  current hangs on CMC, the hold capacitors are 100 fF and the switched
  capacitors 50 fF on one shared plate node, with NMOS switches and
  half-size dummies. The stability deck gives a common-mode time constant
  of 42 to 65 ns over the corners, and the block bench cmsettle a
  refresh kick under 1 mV and a common-mode move between the samples of
  a few microvolts (hand runs, then the sign-off run of commit 0d005f8).

Read noise from the bias lines
------------------------------

- The first noise run gave 766 uV at x4 and 85 C against 400 uV. Nearly
  all of it was thermal noise of the 0.25 uA bias branches on 20 fF lines,
  reaching the summing nodes as common mode through the slow loop.
- The faster common-mode loop alone brought it to 453 uV. Decoupling
  capacitors of 500 fF on VBN and VBP and 200 fF on the cascode gates,
  each to the rail its gates are referred to, brought it to 363 uV at tt
  (hand runs). They take about 930 um2, more than the plan's area estimate.

Preset before the bias has settled
----------------------------------

- With rst_n released 0.4 us after the supplies, the start-up bench showed
  the output common mode at 1.15 V in row 1 and still 1.43 V in row 3. The
  decoupling capacitors make VBN take about 1.4 us to settle, so the CMFB
  preset captured a wrong VBCM, and a single refresh a row then corrects
  only a third of the error.
- rst_n is now held 2.4 us past the supply ramp in every bench, and the
  README gives that as a requirement on the sensor. The start-up run at tt
  then read 1.671, 1.667 and 1.664 V in rows 1 to 3.

Row numbering in the measurements
---------------------------------

- The sampling switches are closed in reset, so their fall at the first
  row start was counted as a row and every pixel was read against the
  next row's photodiode. In a row s_sig and s_rst never open together, so
  coincident falls are now taken as the reset release and skipped.

Settling and start-up measurements
----------------------------------

- Settling was first timed from the first xfer edge of the run (35 us),
  then up to a glitch at the xfer fall (3.0 us). It is now timed from the
  row's own xfer rise to its xfer fall, against the held value. The hold
  itself is judged by the readout over its whole length.
- The held x4 output rose by 1.4 mV a row with the same light on every
  pixel. That was the photodiode dark current (about 0.26 pA at 27 C)
  between the frame reset and each row's sample, not start-up. Each row
  is now compared with the last row scaled by its own pixel step.

Co-simulation hazards
---------------------

- A second d_cosim instance in one ngspice process crashes it, a second
  ``tran`` leaves the outputs frozen with exit code 0, and a missing
  ``.vvp`` prints only a warning. Each deck holds one sequencer and one
  transient, and every measurement needs the s_sig, s_rst and valid
  edges, so a frozen sequencer fails the run.
- ``rusage`` prints wall time in this ngspice build, so the benches read
  the process's CPU ticks from /proc for their CPU time per row.
- The sequencer's own testbench compared the length of one row between rs
  rises, which breaks after a row with a hold of zero clocks. It now sums
  the rows in between.
- The first cmsettle deck sampled the summing-node common mode at the
  half-swing crossing of each switch control and read the sampling
  switch's own gate feedthrough as a 1.2 mV move. It now samples one edge
  time before the crossing, and it exits with an error when a sampling
  instant is missing.

Bias mirror ratios
------------------

- The amplifier's PMOS sources gave 1.37 uA instead of 1.46 uA and the
  output common mode sat 21 mV low, from narrow-width effects between
  3 um fingers in the amplifier and 1 um fingers in the bias. Finger
  widths now match (tail 2 um, PMOS sources and CMC sinks 1 um).
- The column load carried 3.13 uA for the same reason (6 um fingers
  against the 2 um reference). It now has 2 um fingers.

Stability and noise benches
---------------------------

- In the static switch states of the stability and noise decks the CMFB
  capacitors, the summing nodes and the column-side plates float. The
  stability deck gives them DC paths through 1e12 H inductors and
  ``rshunt=1e10``, and runs one configuration a pass, because one
  operating point for all 16 copies did not converge.
- The noise deck first read the column-side plate to ground, which counts
  noise that moves both plates. It now reads the voltage across each
  sampling capacitor.
- In the hold state the leakage shot noise of the open auto-zero PMOS
  integrated on the floating summing node down to 1 Hz and read 1 mV at
  ss_hot. The auto-zero opening and the held output form a second double
  sample, and both are now weighted by it.

Time step and bench cost
------------------------

- Row benches ran at 35 to 75 s of CPU a row. Two causes: a 5 ns step
  limit, and two transistor level shifters in every bench pixel's row
  driver, which is the sensor's and not the column's. The row drivers are
  now digital gates and a 3.3 V driver with 2 ns edges behind 1 kohm, and
  the step limit is 20 ns. The readout at tt went from 37 to 17 s a row
  with its error moving from 0.565 to 0.549 %FS.
- The fpn bench was compared at one seed (nominal devices, tt) before the
  step limit was raised. At 5 ns and reltol 1e-4, 20 ns and 1e-4, and
  20 ns and 1e-5 it gave an FPN of 4.84, 5.20 and 5.25 uV, a worst planted
  error of 2.58, 2.98 and 3.01 uV, and a bright-to-dark leak of 0.00056,
  0.00054 and 0.00055 % in our order (-0.238 % in the conventional order
  each time). We kept 20 ns and reltol 1e-4. The comparison at 1e-6 was
  not run.

Crossings outside the sign-off corners
--------------------------------------

We ran the short block benches once by hand, outside CI, at three crossings
of the specification's ranges: ff at 85 C and 3.15 V with worst-case
passives (ff_hot_low), ss at -20 C and 3.15 V with best-case passives
(ss_cold_bcs), and ff at -20 C and 3.45 V with worst-case passives
(ff_cold_wcs). Nothing stopped working:

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
   * - stability pm_diff / pm_cm (deg)
     - 86.4 / 84.3
     - 85.6 / 83.7
     - 86.1 / 83.5
   * - stability tau_cm (ns)
     - 64
     - 42
     - 46
   * - cmsettle cm_move (uV)
     - -8
     - -1
     - -3
   * - levelshift rise / fall (ns)
     - 1.70 / 2.02
     - 1.66 / 2.23
     - 1.01 / 1.20
   * - noise_x4 (uV)
     - 345 (85 C)
     - 309 (-20 C)
     - 274 (-20 C)

The whole-column benches were not run at these crossings.

We ran the same benches once more, with ``make crossings``, on the extracted
core at four crossings: ss at -20 C and 3.45 V with worst-case passives
(ss_cold_high), ff at 85 C and 3.15 V with best-case passives (ff_hot_low),
ss at 85 C and 3.15 V with best-case passives (ss_hot_bcs) and ff at -20 C
and 3.45 V with worst-case passives (ff_cold_wcs). The gain, stability,
cmsettle and levelshift figures come from the run before the bias
decoupling was doubled, the noise from the run after it. Nothing stopped
working and every row held:

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_high
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - gain x1 / x4
     - 1.005 / 4.021
     - 0.999 / 3.990
     - 0.986 / 3.941
     - 1.017 / 4.067
   * - stability pm_diff / pm_cm (deg)
     - 84.9 / 83.5
     - 84.3 / 84.4
     - 84.2 / 84.4
     - 84.6 / 83.4
   * - stability tau_cm (ns)
     - 53
     - 69
     - 69
     - 53
   * - cmsettle cm_move (uV)
     - -8
     - -8
     - -8
     - -7
   * - levelshift rise / fall (ns)
     - 1.24 / 1.52
     - 1.70 / 2.02
     - 2.23 / 2.75
     - 1.01 / 1.20
   * - noise_x4 at 85 C (uV)
     - 321.0
     - 345.9
     - 354.2
     - 313.0

Before the decoupling change the noise read 350.2, 376.5, 385.6 and
341.6 uV at the same crossings.

The fpn bench ran once at ff_hot_low with nominal devices (no mismatch
seed), after the crowbar change: dark FPN 2.7 uV, worst planted error
1.9 uV, and a bright-to-dark leak of -0.0008 % in our order against
-0.078 % in the conventional order, with a bright step of 0.58 V. Its dark
rows in our order stepped 25.09 to 25.34 mV over about 50 us (19.7 to
19.9 mV at tt in the same bench). The step does not grow from row to row,
so the dark current moved it by under 0.3 mV. We take the fixed part to be
the difference between the reset feedthrough of the frame reset and of the
row reset, and have not traced it further.

Column offset after auto-zero
-----------------------------

- The first whole sign-off run gave a dark pixel FPN of 2.5 to 17.8 uV
  but a column offset that moved from -1059 to +1305 uV over the eight
  mismatch seeds (754 uV sigma). The offset followed each seed's auto-zero
  output, about 0.11 of it at the pixel node.
- With ideal complementary controls the same block stored a 2 mV input
  offset to within 60 to 140 uV, so auto-zero itself worked. The level
  shifter raises AZB about 1 ns before AZ falls (its OUTB comes straight
  from the pull-down, OUT waits for the weak load). With tgates on AZ and
  AZB the Cf return switch closed while the hold switch and the auto-zero
  switch were still on, and for that nanosecond each Cf plate sat on a
  divider between VCM and an output that carried the offset.
- The hold is now a single PMOS on AZB, which opens on the early edge, and
  the return tgate takes its NMOS gate from an inverter on AZ, so it closes
  after auto-zero has opened. Over four seeds the spread fell to about
  51 uV in hand runs, and to 48 uV over all eight in the sign-off run
  (commit 0d005f8).
- A first try with a PMOS-only return removed the spread too but broke
  settling at ss_cold, where the PMOS is nearly off near a 1.2 V output.

Drawing the core
----------------

- The first draw of the CDS pair tied the NMOS guard rings to VSS with a
  Metal1 line through the middle of the devices, across their drain and
  source contacts, and LVS found COL shorted to VSS and VDDH. The ties
  now run along the outer edge of each ring. The unused gate stubs broke
  the Metal2 area rule (M2.d) and are lengthened.
- The cells were first placed by Magic's bounding box. The CMFB's and the
  CDS pair's boxes start at their capacitor plates, 0.3 um right of the
  cell origin, so both landed 0.3 um to the left: the core was 20.3 um
  wide and the CDS pair's summing-node corridors sat beside the core's
  own, which broke Metal4 spacing (M4.b). Cells are now placed by their
  origin.
- In the feedback cell, X1INP first ran on Metal4 under the Cf1 bottom
  plates. That extracted at 12.4 fF from X1INP to X1PLATEP, which adds to
  Cf1 in x1 and not to Cf4, and would have moved the x1/x4 ratio by about
  2.6 %. It now runs on Metal3 in the gap between the two capacitor
  columns (hand extraction of the cell alone).
- The half-width charge-cancelling dummies of the CMFB (w = 0.3 um) come
  out of the generator with the poly contact 0.17 um from the drain and
  source Metal1 (M1.b). They are generated with ``gate_to_polycont 0.28``.
- Every summing-node corridor ran under the bottom plate of the other
  sampling capacitor, because a 19.4 um plate covered the whole pitch. The
  extraction gave 2.3 fF from INP to Crst's plate and from INN to Csig's,
  equal within 0.02 fF, a gain term of about 0.5 % and no offset. The
  redrawn core moves each node under its own capacitor (Mirrored halves,
  below).

Gain on the extracted core
--------------------------

- With the feedback units at 8.3 um, the first gain runs on the extracted
  core gave 3.898 (x4) and 0.975 (x1) at ss_hot, 3.944 and 0.986 at tt
  and 3.975 and 0.993 at ff_cold, about 1.7 % below the schematic's. The
  drawn wiring adds about 2.6 fF to each Cf4 (INP to PLATEP and OUTN) and
  about 10 fF to each x1 feedback side, and the cross-coupling above takes
  a little off Cs.
- Every feedback unit became 8.23 um, which re-centred both gains. The
  same runs then gave 3.963 to 4.043 (x4) and 0.992 to 1.010 (x1) at
  ss_hot, ss_cold and ff_cold.
- Shrinking the units first broke TopMetal1 width (TM1.a), where a top
  plate tab stood 0.035 um past its plate, and then the TopVia1 enclosure
  (TV1.d). The tabs end at the plate edge and the two TopVia1 cuts moved
  0.035 um inward.

Stability on the drawn core
---------------------------

- The stability deck opened the loop between separate amplifier,
  feedback and CMFB instances, with its own copies of the sampling
  capacitors. In the drawn core the amplifier outputs and their routes
  are one extracted net, so the loop cannot be broken from the deck.
- A command now copies the extracted core, moves the drain terminals of
  the four output cascodes (gates on VBPC and VBNC, drains on OUTP and
  OUTN) onto two new ports, and runs the same double injection there.
  Every wire capacitance of the output nets stays on the feedback side of
  the break. The column-side plates take their DC level from the deck's
  10 Gohm shunts, since they are no longer reachable by name. At tt this
  gave 84.5 deg (differential) and 83.9 deg (common mode).

Crowbar opening in the hold
---------------------------

- The first whole sign-off run on the extracted core (commit 8083d3c)
  failed settling_x4 at ss_cold. The x4 output had settled to within
  1 mV by about 1.5 us, but when xfer opened at clock 78 it stepped by
  another 0.97 to 1.05 mV at every corner, so at ss_cold it was still
  1.05 mV from its held value when the transfer ended.
- The cause is the drawn CDS pair. XFER couples 0.062 fF to Crst's
  column-side net and 0.036 fF to Csig's, and XFERB 0.047 and 0.066 fF
  (extracted), because the NMOS gate sits on the Crst side of the switch
  row and the PMOS gate on the Csig side. The two edges are complementary,
  so their differences add to about 0.15 fC on the floating plates,
  which the amplifier moves onto Cf4.
- The sequencer now keeps xfer high through the hold and opens the
  crowbar at the next row start, with one clock before auto-zero closes.
  The step then falls where valid is low. The same runs gave 1.05 us
  (ss_cold) and 1.10 us (tt), and the readout at tt an error of
  0.139 %FS with 33 uV of hold wander.
- The settling measure ended the transfer at the xfer fall. It now ends it
  20 ns before the hold starts (or before an earlier xfer fall), so a step
  at that edge is never read as settled. A test plants a 2 mV step there.
- The start-up measure read each row's held output between the xfer fall
  and the next az rise, which is now one clock long, and the second
  sign-off run (commit ed61560) stopped there. It now reads the end of the
  span from the xfer rise to whichever of the crowbar opening and the next
  az rise comes first.
- The cmsettle block bench keeps its own control timing, and its xfer now
  stays high through its 2-clock hold as well. Its common-mode move
  between the two samples went from -7 to -8 uV to -16 to -32 uV over the
  four corners (ss_hot worst), against 50 uV. We have not traced why the
  later crowbar opening moves it.

Read noise on the drawn core
----------------------------

- The extracted core read 353 to 373 uV at the four corners at 85 C, but
  the crossing of ss transistors with best-case capacitors read 385.6 uV,
  above 380 uV, where a design attempt on the summing-node term is due.
  That term was 327 uV of it.
- A second 500 fF decoupling unit on VBN alone gave 371.1 uV at that
  crossing, on VBP alone 367.0 uV, and on both 354.2 uV (hand runs). Both
  are in: the sign-off corners then read 324 to 343 uV (ff_cold worst).
  The bias lines now take several microseconds to settle (a hand estimate
  puts VBP about 5 us behind VBN at ss_cold), so the CMFB preset is held
  through the two rows in which valid is low, and start-up no longer
  depends on when rst_n is released.
- The per-device column terms of the noise deck named devices inside the
  CDS pair, which extraction renumbers. The column terms now name only
  the pixel and the load, the sampling switches go with the summing-node
  term under the same weight, and the total is the whole .noise as
  before. At tt and 85 C the column-sample terms read 62 and 69 uV on the
  extracted core against 83 and 87 uV on the schematic, and the total
  361.9 uV against 362 uV, before the decoupling above.

Planted faults
--------------

- The first circuit fault drew the level shifter's latch loads at
  2/0.4 um. The latch then never flipped at ss_cold, the bench's measures
  found no edge, and signoff voids such a run instead of failing the row,
  which does not count as a catch. The fault draws them at 0.6/0.4 um,
  which gave 20.4 ns rising and 26.6 ns falling at ss_cold against 20 ns.

Sequencer flow
--------------

- The sequencer takes 180 cells after synthesis (35 flip-flops) and 230
  after the flow, on a die of 101 x 101 um. A core utilisation of 80 or
  85 % failed legalisation (DPL-0036) once the clock tree and the hold
  buffers were in, so the flow runs at 75 %.
- The platform's routing tracks miss the cells' grid. With tracks of
  0.48 um (x) and 0.42 um (y) on Metal1 to Metal5 and a global-routing
  layer adjustment of 0.3, detailed routing took 33 s instead of 71 s.
- The flow bench in the sign-off run of commit 41efc25 gave no routing
  violation, a worst slack of 0.382 ns at the slow corner and 0.147 ns at
  the fast one, both hold, and a derate of 5 % read back from the final
  SDC. Setup slack is about 95 ns of the 100 ns period.
- Not done: the port delays are plain delays against the clock and are not
  budgeted from the mean clock arrival, and rst_n is timed like any other
  input.

Sequencer reset test
--------------------

- The Icarus reset test drives every input to a known value, asserts
  rst_n between clock edges, and reads the ten outputs in reset and three
  clocks after the release. The sign-off run of commit 41efc25 gave
  0 unknown of 30 read. A hand run with the xfer register left out of the
  reset branch (not committed) gave 2 unknown, so the test sees a
  register that reset does not set.
- The self-checking bench (benches/sequencer_check.sv) now runs in the
  same sign-off bench, see below.

Sequencer check bench
---------------------

- The bench drives the sequencer through changes of gain, order and hold
  length (holds of 0, 1, 3, 5, 20, 30 and 82 clocks), some of them in the
  middle of a row and a quarter clock either side of a row start, and
  compares every output at every clock with a reference schedule. Four
  column models behind it get known pixels, and each held output is
  compared with the charge equations worked out in the bench, with
  Cp = 5 fF so that the two orders differ clearly.
- The model's loop gains in the bench are 2000 at x4 and 5000 at x1. At
  1e6 the loop-gain term was below the bench's tolerance, and a model with
  that term removed still passed.
- The planted logic fault moves xfer's closing from clock 48 to 45, one
  clock into s_rst and two into auto-zero. The bench gave 419 failures with
  it (140 in the schedule, 175 overlaps, 70 gaps, 30 held outputs and 4
  order checks) and none without it.
- With a hold of 0 clocks rs never falls, so the model sees no new row and
  keeps the previous column level. Such rows never raise valid, so no
  figure reads them.

Real-number model
-----------------

The model (model/column_model.sv) follows both column-side plates through
the row. A plate on the column takes its level, a floating plate moves by
Cp/(Cs + Cp) of the other plate's step, and the crowbar shorts Cp. The
held output is Cs/Cf times the plate difference, reduced by the loop gain,
with the error terms that remain in our order added, and it settles from
the auto-zero level by slewing and then exponentially. The frame run
(model/column_frame.sv) puts 32 column models behind the sequencer and
reads dark frames of 16 rows in both orders, rows for the gain, and a
bright row before a dark one at each gain.

Each parameter comes from a block run at the corner, made by
``python3 -m model.bench`` in the sign-off bench ``model``:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - Cs, Cf4, Cf1 + Cf4, Cp, feedback factors
     - the extracted core's capacitors, with each MIM size simulated at the
       corner (AC run)
   * - A_sf over the x1 and x4 ranges, column level at VRST
     - pixel, column load and bias, PD stepped from 2.65 to 2.05 V
   * - follower offset spread
     - 16 pixels on one column load with the kit's mismatch models
   * - A0, transfer and auto-zero bandwidths
     - the stability deck on the core opened at its output cascodes
   * - slew rate, switch charge against the column level, common mode
       moved between the samples and left by a bright row
     - two identical slices of level shifters, core and loads on one bias
       and one set of kit buffers, five rows
   * - read-noise terms
     - the noise deck, at the corner's own temperature
   * - transistor x4 gain, for the comparison
     - the whole column, two judged x4 rows

- A ``meas`` result keeps about seven significant digits, so the summing
  nodes' common mode near 1.65 V was read in steps of 1 uV. The common-mode
  moves after a bright and after a dark row differ by about 2 uV, so the
  first common-mode residual could only come out in steps of 2 uV per volt
  of the bright step. The row
  block now probes the common mode as its offset from VCM. The project row
  cm_move of the cmsettle bench is read with the same 1 uV step, against a
  limit of 50 uV, and was left as it is.
- The noise deck sets ``.param vdd=3.3`` itself, and ngspice takes the
  last definition, so under the model's first runner it ran at 3.3 V
  whatever the corner. The runner now writes the corner's parameters after
  the deck, as signoff does for its own decks.
- The stability deck's loop gain at 1 Hz is not the DC loop gain of the
  capacitive loop, because its 10 Gohm shunts put a pole near 26 Hz on the
  summing nodes (13 dB at x4 and ss_hot). The model takes A0 from the
  auto-zero loop and multiplies it by the feedback factor from the
  extracted capacitances.
- A first model overwrote the column level held at the signal sample
  whenever s_rst opened. The injection term then acted on the reset level
  and the previous row's step was always 0, so the common-mode residual had
  no effect. The tests of the charge equations set those terms to zero and
  did not see it. A probe bench outside the project found it, and a frame
  test of the common-mode residual now covers it.
- g1 changes on the clock edge that raises rs, and the model read it on
  that edge, so which gain's A_sf a row took depended on Icarus's event
  order. The model now takes the column level 1 ns after rs rises.
- The first row block drove the switches from ideal 2 ns edges, as the
  cmsettle bench does, and took the column-level slope from two dark rows
  of one run, 100 mV apart. Driving the core through the kit buffers and
  level shifters, as the column does, moved that slope at tt from 12.5 to
  409 uV/V, and the sign-off run of commit 94504f9 gave a model FPN ratio
  of 1.13 at ff_cold with it. A version with a third dark row at the first
  one's level then read those two rows 78 uV apart at tt and 191 uV at
  ff_cold, as much as the level term itself, so the slope had been mostly
  the run's drift from row to row (``signoff sim`` at tt and ff_cold). The
  block now runs two identical slices on the same controls and bias that
  differ only in their dark row, 25 mV apart (about three sigma of the
  followers' offsets). The slope at tt was -192 uV/V at 25 mV and
  -180 uV/V at 100 mV (``signoff sim`` at tt, the second in a copy with
  the deck changed by hand), so it is close to linear over that span.
- The model takes the switch charge against the column at the pixel's
  reset level, where it only adds an offset to each pixel. The part of the
  switch charge that follows the signal step is a gain term, which the
  model leaves out. It is about the size of the gap between the model's
  and the transistors' x4 gain (0.2 to 0.4 %).

In the sign-off run of commit bfe818f the model bench took about 3 minutes
a corner. Over the four corners it gave a residual of 0.0003 to 0.0009 %
(0.069 to 0.084 % in the conventional order), an x4 gain 0.29 to 0.39 %
above the transistors' two-row read, a dark FPN of 0.83 to 2.9 uV in our
order against 20.7 to 24.4 uV conventional (ratio 7.3 to 29), a settling
time of 0.87 to 1.29 us and a read noise of 260 to 321 uV at the corner's
own temperature. The transistor benches of the same run gave 1.6 to
10.4 uV of dark FPN in our order at tt, whose seeds also carry the
simulator's floor, and 0.91 to 1.36 us of settling.

The second planted circuit fault draws the column load's sink at
l = 0.4 um instead of 4 um. At tt the power bench gave 80.5 uW against
70 uW. The same patch moves the model's block runs: a hand run of the model
bench at tt (with the row block still on ideal edges) gave A_sf at x4 of
0.814 instead of 0.845, a model x4 gain of 3.878 instead of 4.024
(transistors 3.863), a read noise of 705 uV instead of 296 uV and a follower
offset spread of 7.89 mV instead of 8.31 mV.

Tiling the core
---------------

The core was first signed off alone. Three copies abutted at 20 um failed
the kit's DRC in 8 places (M5.b), because the Cf units' Metal5 plates
ended 0.035 um from the cell edge, and the thick-oxide markers of the
feedback switches' NMOS at x = 1.7 um stood 0.19 um from it. The fixes:

- The Cf columns moved to x = 4.83 and 15.17 um, which leaves 0.105 um
  (half of M5.b) at each edge.
- The feedback NMOS moved to x = 1.95 um. That brought their substrate
  ties within 0.62 um of the PMOS wells (NW.f1 in 12 places), so the
  PMOS moved from 5.8 to 6.05 um.
- The amplifier's Metal1 tie spine started at x = 0 and now starts at
  0.1 um.
- In core_array the shared VCM strap first started above the hold
  capacitors, and LVS failed with VCM unconnected in one column. The
  strap now crosses the first gap on Metal5.

The Metal5 edge shields that the crosstalk work added (crosstalk between
columns) ran to 0.105 um from the cell edge, half of M5.b. In core_array
two neighbours' shields, 1.15 to 1.2 um wide, stood 0.21 um apart over
runs of 23 to 51 um, six places in all, where M5.e asks 0.24 um beside a
line wider than 0.39 um. The kit's DRC as ``signoff run`` calls it
reported none of them. A KLayout space check of Metal5 at 0.24 um with
that width and run, run by hand and not committed, found all six on the
GDS of commit 00da084. The shields now stop 0.12 um from the edge, half
of M5.e, and the same hand check found none in core or core_array on the
GDS of commit 09e081d.

Mirrored halves
---------------

The first extraction of the redrawn core still showed the unbalance that
the review of the drawn core had found. Each step below is one
``signoff run signoff/core.toml`` on the extracted core.

- Each summing node ran under the other sampling capacitor's plate
  (2.30 fF). On Metal2 under Crst it still coupled 0.81 fF, 0.72 fF
  with a 0.6 um Metal3 VSS shield, 0.50 fF once the two nodes crossed so
  that each runs beside its own crowbar terminal, and 0.36 to 0.39 fF
  with the shield 3 um wide.
- The x1 feedback plates ran beside VSS on one side and VDDH on the
  other, 12.6 fF apart. The rails now change sides twice along the Cf
  stack. Their heights were tuned in three runs (1.26, 0.40, then
  0.06 fF to VSS and below 0.01 fF to VDDH).
- OUTN ran beside CMC and OUTP did not (3.9 fF apart). Mirroring the
  amplifier's tie strips changed nothing and was taken back. CMC shields
  beside each output, with CMC and VCM moved out from under the hold
  capacitors, gave 2.31, 1.55 and 1.51 fF to CMC, VSS and VDDH. Swapping
  the CMC and VCM tracks in the amplifier and the rails under the hold
  capacitors gave 0.27, 0.71 and 0.75 fF, and VCM shields where the
  feedback straps end brought all three under 0.36 fF.
- Splitting the gate shields into VSS on one side and VDDH on the other
  put 1.3 fF between INP and INN to each rail. Every shield sheet is VSS
  now, and INN's wider run under Csig evens the two summing nodes' load
  to VSS (0.69 fF apart before, 0.07 fF after).
- The gate lines of the switch row put 0.10 to 0.18 fC of unequal charge
  per edge pair on the two column-side plates. Gate ports on the Metal2
  stubs instead of Metal4 pads gave 0.019, 0.090 and 0.047 fC (SRST,
  SSIG, XFER). VSS Metal4 sheets over both device rows gave 0.014, 0.057
  and 0.041 fC, and running both plate straps across both rows 0.020,
  0.056 and 0.007 fC.
- The last step trims the three inner NMOS gate stubs (1.655, 1.25 and
  2.105 um below the devices), read off the extracted netlist. It gives
  0.0009, 0.0004 and 0.0073 fC against 0.01 fC. The trim is sensitive:
  0.1 um on the SSIG stub moved its figure by 0.013 fC, so any change
  near the switch row must be trimmed again.
- The shields cost load. Each summing node carries about 15.5 fF to VSS
  (9.6 and 8.6 fF before), each output about 13 fF to CMC, and the
  core's wiring went from 511 to 589 fF. Cp rose from 0.758 to 1.084 fF.

Gain after the redraw
---------------------

- With the 8.23 um feedback unit the redrawn core gave 0.9957 to 1.0151
  (x1) and 3.9785 to 4.0617 (x4) over the corners, a centre about 0.5 %
  high (``signoff sim`` of the gain bench at each corner).
- The unit became 8.25 um. The same runs gave 0.9908 to 1.0101 and
  3.9593 to 4.0421, centred at 1.0005 and 4.0007.
- For the crosstalk fix below every unit became a 6.5 x 10.45 um
  rectangle of the same value (within 0.01 %). The gain then read 0.9911
  to 1.0102 and 3.9610 to 4.0429, centred at 1.0006 and 4.0020, so the
  unit was left as it is.

FPN at tighter tolerances
-------------------------

``make fpn-reltol`` runs one seed of the fpn bench again with only the
seed and reltol changed. We ran it on seed 6, the worst seed of the last
sign-off run before this work, twice, with the spread taken with ddof 1.
The first run was on the drawn core of commit f28e6db, before the core was
redrawn and before the column load had bias lines of its own. The second
was on commit 0b25845.

.. list-table::
   :header-rows: 1

   * - Design, reltol
     - FPN, our order (uV)
     - FPN, conventional (uV)
     - planted error (uV)
     - CPU (s)
   * - f28e6db, 1e-4
     - 16.9
     - 16.8
     - 8.8
     - 329
   * - f28e6db, 1e-5
     - 17.6
     - 16.8
     - 8.8
     - 475
   * - f28e6db, 1e-6
     - 17.5
     - 16.7
     - 8.6
     - 737
   * - 0b25845, 1e-4
     - 5.06
     - 38.0
     - 7.2
     - 285
   * - 0b25845, 1e-5
     - 4.41
     - 37.1
     - 6.9
     - 419
   * - 0b25845, 1e-6
     - 4.40
     - 37.1
     - 6.8
     - 635

On both designs the figure in our order agrees at 1e-5 and 1e-6, so it is
the circuit's and not the simulator's floor. At the sign-off tolerance of
1e-4 it reads within 0.7 uV of them. On the old design this seed read as
much FPN in our order as in the conventional one (ratio 0.95 to 0.99), and
on the new one 4.4 against 37.1 uV (ratio 8.4). The core was redrawn and
the load's bias lines separated between the two runs, and these runs do
not tell the two changes apart. Each figure rests on three plain pixels
(four in the conventional order).

Pixel steps at full scale
-------------------------

The benches set each pixel's step as a fixed photocharge, so the step at
PD moved with the MIM corner, and selecting the row takes the follower's
channel charge from PD (a dark row stepped 21 mV at ss_hot and 16 mV at
ss_cold). The settling bench's x4 step reached 0.861 V at the output at
ss_hot instead of 1.0 V, and the linearity bench stopped at 524 to
527 mV at ss. The bench photodiode now has a step mode, reached in four
attempts (``signoff sim`` of settling at ss_hot and linearity at ss_cold
and ff_cold):

- Stopping the photocurrent at the level just after the frame reset gave
  275.4 mV for 250 mV, and 626.8 to 630.7 mV in linearity, because the
  selection's charge was still in the step.
- Resetting the pixel again in its own row, while selected, and stopping
  at the target gave 255.6 mV, and up to 614.6 mV in linearity. The
  column lagged PD, slew-limited, and pulled PD low through the
  follower's gate as it caught up.
- Tapering the current over the last 50 mV gave 253.7 mV.
- The current now reverses within 5 mV of the target and holds PD there
  until clock 17, before s_sig opens. VR - VS lands within about 1 mV of
  the step at every corner (250.9 to 251.2 mV at x4, 600.9 to 601.5 mV at
  x1).

The fixed-photocharge mode is kept for the rows that need no exact step.
At tt the gain bench gave the same gain with either model to 1e-8.

Runs cut short
--------------

ngspice writes what it has when a run stops early, and measure.readout
scored a table cut on a line boundary, holding one or two of its three
judged rows, as met with the full run's error. measure.fpn did the same.
Every row measure now takes the number of rows its bench runs and fails
on a table that holds fewer, and settling, linearity and readout fail a
largest step more than 2 % short of full scale. The fpn spread is taken
with ddof 1, which raises the dark FPN by the square root of 3/2 over
the three plain pixels of the fpn bench and of 5/4 over the five of the
dark bench.

Common-mode move with the real column
-------------------------------------

cmsettle first drove the switch gates from ideal sources and the column
from an ideal source behind 10 kOhm, and read -32 uV. Driven through the
sequencer, the kit buffers and the level shifters, with the column from
the pixel and the column load, it read -102 to -216 uV against 50 uV
(``signoff sim`` at each corner). The column line is pulled to ground in
the hold and jumps to the pixel level at row start, which kicks VBN by
about 5.6 mV through the column load's gates. The decoupled bias lines
recover with about 1 us, so VBP still rises by 0.35 to 0.4 mV between the
two samples and the common mode follows. With the load's gates on ideal
copies of VBN and VBNC the figure was -14 uV, and with the core on ideal
bias lines and the load still kicking them it was -188 uV (hand runs at
ss_hot on copies of the run deck).

An exact-step pixel moves the column in clocks 9 to 17, and the common
mode was still settling at clock 20 (+372 uV at ss_hot, against -216 uV
with fixed-photocharge pixels, both before the fix below), so cmsettle
keeps fixed-photocharge pixels, which leave the column still until s_sig
opens. The readout, linearity and settling benches keep the exact steps,
whose column movement inside the sample window no sensor's pixel makes,
because it is exposed before its row. Whatever that movement leaves at
clock 20 adds to their error, so their figures err on the pessimistic
side. The readout error at ss_hot rose from 0.918 to 1.276 %FS between the
sign-off runs of bfe818f and 0b25845, and these runs do not separate this
from the longer x1 step (486 to 601 mV) and the redrawn core.

The fix is the column load's own bias lines in the next section.

Crosstalk between columns
-------------------------

The crosstalk bench runs three full columns (each with its bias, column
load, level shifters, pixels and converter load) around the extracted
core_array. On the first tileable core it gave 0.110 % (x4) and 0.116 %
(x1) of a neighbour's full-scale step in our order at tt, and 0.116 and
0.118 % in the conventional order, against 0.05 %. On the schematic array
it gave 0.002 %. The coupling that matters is from a column's summing
nodes to its neighbours' moving bottom plates: 0.1245 fF from each Cs top
plate to the neighbour's column-side plate across the cell edge, 0.076 fF
from each Cf4 top plate to the neighbour's output-side plate, which moves
0.5 V at x4 full scale, and 0.229 fF from X1INP to the neighbour's
X1PLATEN. The array is a translation, so a column's INP always faces its
neighbour's csig_col and PLATEN and its INN the crst_col and PLATEP, and
the charge lands differentially. A hand estimate from the first two terms
gave 0.12 % at x4. The neighbours' summing nodes barely move, a column's
own column-side plates are shorted by its crowbar during the transfer and
its Cf plates are driven by its outputs, so the larger couplings between
those nets do no harm.

- Cs at 16.2 x 20.44 um and Cf units at 7.3 x 9.32 um (same values)
  with Metal5 shields 0.21 um from the plates cut the three couplings to
  0.039, 0.023 and 0.068 fF (extraction only), but failed the wide-plate
  spacing rule (M5.f).
- Cs at 15 x 22.07 um and Cf units at 6.5 x 10.45 um, with every plate
  about 1.9 um from the cell edges and Metal5 shields 0.6 um from the
  plates, cut them to 0.025, 0.012 and 0.047 fF. The narrower Cf plates no
  longer lay over the rail corridors, so X1PLATEP and X1PLATEN differed by
  0.76 fF to VSS. Moving the upper rail swap to 64 um gave -0.99 fF, and
  to 61 um 0.004 fF.
- The crosstalk then read 0.012 to 0.027 % in our order and 0.014 to
  0.035 % in the conventional order over the four corners (``signoff sim``
  of the crosstalk bench at each corner, four runs a corner).
- The core grew from 210.1 to 226.6 um and its wiring from 589 to
  618 fF. Each summing node's run under the other capacitor grew 3.9 um
  longer, which took crst_col to INP from 0.378 to 0.429 fF against
  0.5 fF.

On the first tileable core each run of the crosstalk bench took 370 to
400 s of CPU (62 to 67 s a row of three columns), and 270 s on the
schematic array (``signoff sim`` at tt, on a machine shared with other
runs). In the CI run of commit 0b25845 a run took 203 to 226 s (34 to
38 s a row). A corner costs two runs in our order, about 7 CPU minutes,
and tt two more in the conventional order, 36 CPU minutes in all. They ran
within the core configuration's 856 s of wall time, beside the column's
sign-off.

Column load on its own bias lines
---------------------------------

The column load's gates now sit on VBNL and VBNCL, a branch of the bias
mirror that the amplifier does not share, so the column's jump at row
start kicks only the load's own lines. Two attempts (``signoff sim`` of
cmsettle at each corner and of startup, noise and power):

- Feeding the load's lines from VBP and VBPC gave cm_move of -14 to
  -21 uV at 22.6 uW, but start-up took 3 rows at tt, ss_cold and ff_cold
  (row 2 off by -1.0 to -1.6 mV) and the noise at ff_cold read 401 uV.
  The first CMFB refresh after the preset kicks VBP by 1.7 mV, and VBNL
  followed VBP's slow recovery, so the column sat 0.22 mV high at row 2's
  s_sig.
- Feeding them from VBN through a PMOS mirror of their own fixed both.
  The branch's noise reaches the column samples, so its size was chosen on
  the noise bench at ff_cold and 85 C: a 0.25 uA branch with 1 pF gave
  409 uV, 1 uA with l = 12 um PMOS and 2 pF on VBNL 364 uV, and 2 uA
  362 uV. We kept 1 uA and 2 pF.

With it cm_move reads -15 to -20 uV at the four corners, VBN is no longer
kicked (VBNL moves 1.6 mV and is back within 0.05 mV by clock 10) and VBP
moves 28 to 30 uV between the two samples instead of 350 to 400 uV (hand
run at ss_hot). The column offset's spread over two seeds fell from 151
to 17 uV at tt and from 161 to 31 uV at ss_hot, while its mean moved from
about -0.6 to -0.8 mV, which the kick therefore does not set. Power rose
from 20.2 to 27.7 uW at tt (2.25 uA more), the noise at ff_cold from
346 to 364 uV, and the bias decoupling by about 1460 um2 of MIM (2 pF on
VBNL and 200 fF on VBNCL), drawn nowhere yet since the bias block stays a
schematic.

Overexposed rows
----------------

The bench photodiode was a MIM with a current source, so an overexposed
node fell to about -9.5 V. It now has a forward clamp, an ideal diode law
with a 1.2 V bandgap (0.70 V at 10 nA and 27 C) whose reverse current is
0.03 fA at 85 C, 300 times below the dark current there. The kit's
``dantenna`` and an off hv NMOS drain were not used again, for their
leakage (see the photodiode section). With the clamp the readout at tt read
as before (0.21156 %FS, steps 601.03 and 250.95 mV).

The overexposure bench (dark rows, an overexposed row, a dark row after
it, at x1 and x4 in both orders) reproduced the review's case at ss, -20 C,
3.45 V: the dark row after an overexposed x4 row read -411 uV at the pixel
(0.164 % of the x4 full scale), and -281 uV at x1 (``signoff sim
benches/crossings.toml overexposure --corner ss_cold_high`` on the old
bias). We traced it on a copy of that deck with the inner nodes saved:

- At x4 the held output clips (OUTP 3.39 V, OUTN 0 V). At the next
  row's auto-zero the amplifier slews back from the rails for about
  0.6 us, and both fold nodes collapse by 2.9 V, which kicks the bias
  lines through the amplifier's gates.
- Every line but VBP is back within 0.2 mV by clock 20. VBP (1 pF, fed by
  a 0.25 uA diode) settles with a time constant near 0.7 us, so it is
  still 0.64 mV off when s_sig opens and 0.02 mV off when s_rst opens.
  The output common mode, which is the summing nodes' level in auto-zero,
  rises 0.34 mV between the two samples, and Csig's floating plate carries
  that into the held output.
- With VBP held by an ideal source (a diagnostic only) the mark was
  +8.5 uV, and with all five amplifier lines held -1.0 uV. The CMFB's
  stored charge, the column's return from 0 V and the Cf plates leave
  about 1 uV together.
- On the old bias the new row would have failed at the sign-off corners
  too: 0.081 % at tt and ss_cold, 0.042 % at ss_hot.

Attempts, each on the bias alone (the core is untouched):

1. The VBP branch at two units (0.5 uA), to halve VBP's time constant:
   mark -91 uV (0.036 %), but read noise at ff and 85 C rose from 365.3
   to 375.3 uV.
2. Three units (0.75 uA): 0.0047 % at ss, -20 C, 3.45 V, but noise
   379.0 uV. The faster VBP line passes more of VBN's noise to the
   amplifier's sources (the auto-zero term rose from 308.9 to 324.2 uV).
3. VBN decoupling from 1 to 2 pF (two more 18.2 um units): noise
   363.6 uV, mark 0.0061 %. Power came out at 30.56 uW, because the single
   3 um fingers set VBP apart from the amplifier sources' 1 um fingers.
4. The four branch devices in 1 um fingers (ng=3): 29.26 uW at tt, noise
   363.1 uV at ff and 85 C, and marks of 0.0136, 0.0366, 0.0094 and
   0.0022 % at tt, ss_hot, ss_cold and ff_cold (0.0083 % at ss, -20 C,
   3.45 V). We kept this.

At ff_cold the measure first refused the conventional x4 group's reference
rows, which differed by 16.5 uV, because in the conventional order an
overexposed x1 row two rows earlier still moves the dark rows after it.
The conventional groups now run x4 first and x1 last, where the drift meets
the wider x1 full scale. Nothing in the measure was loosened.

What is left at ss_hot (-91.6 uV at x4) comes from the same slow return
from the rail by two other paths: the column-side plates, left at odd
levels by the slewing summing nodes, pull COL down by 0.1 V when they
rejoin it at clock 5, and the cascode gates VBPC and VBNC are still
0.16 mV off at clock 20. A switch that equalises the outputs while CM1 is
high would remove both at the source. It is a core and layout change, and
we did not make it. An overexposed row's own CM2 refresh also leaves the
output common mode 31 mV high for that row and 17 mV in the next, which
costs output headroom for two or three rows but no differential error that
we could measure.

Model terms
-----------

Runs of ``signoff sim signoff/column.toml model`` at each corner, core
extracted, made while the model changed:

- The model took Cp alone and read the x4 gain 0.054 to 0.087 % from the
  transistors. Adding each plate's coupling to COL (0.88 fF) and to the
  other summing node (0.43 and 0.45 fF) moved it 0.25 % further below
  them. The term that remained was Csig's own switch charge, which follows
  the signal: the sequence block reads Csig's plate half a clock after
  s_sig opens at two column levels, and it jumps by a further 1960 to
  2560 uV per volt of column over the corners. With that jump, and Cf less
  each summing node's 0.09 fF to the other output, the gap is 0.002 to
  0.052 %.
- Csig's jump is curved (2882 uV/V at the reset level against 2386 uV/V
  over the x4 range at tt). Using the x4 chord for dark rows too pushed the
  remaining injection term from -226 to -723 uV/V. The model now takes the
  slope at the reset level for a pixel's offset and the chord for its
  signal.
- The first model of the column's return moved a connected plate with the
  column but did not pass that move through Cp to the floating plate. In
  the conventional order that cut the FPN from 32.9 to 26.5 uV with no
  physical cause. Every event now first brings the plates to the column's
  present level.
- The slew rate was the crowbar spike (59 V/us). It is now the largest
  rate from 50 ns after xfer rises, 2.67 to 3.22 V/us, and slew times tau
  is 0.40 to 0.51 V against a 1 V step, so the model slews. The bench
  refuses a product above the step.
- The residual was one common-mode term at the simulator's floor. It is
  now the held-output difference of two slices that differ only in the
  previous row, with the floor (two identical slices) printed beside it,
  plus the column's return with its time constant (73 to 126 ns) fitted
  on the transistor read, plus the auto-zero memory. The time constant is
  read in the slower direction (the load pulling COL down) and used for
  both, so the residual is an upper bound.
- The first planted load fault, the sink at l = 40 um, failed every model
  row by far (residual 0.44 %, transistor x4 gain 2.33 at ss_hot). The
  fault now draws it at l = 20 um, which the residual catches at ss_hot
  alone (0.129 %).
- ngspice lowercases the path in d_cosim's ``sim_args``, so a checkout at
  a path with capitals finds no sequencer image. Keep checkouts at
  lowercase paths.

Supply rejection and the auto-zero level
----------------------------------------

The psrr bench steps the column's VDDH, the column's VSS and the pixels'
supply, each by 10 mV through 0.5 ohm, between the two samples of a dark
row, at x4 and at x1, and reads each stepped row against the settled dark
rows of the same gain around it.

- Before the mend (commit 8e3d305 with the bench added, ``signoff sim
  signoff/column.toml psrr --corner tt``) a VDDH step gave 525.9 uV at the
  pixel at x4 (25.58 dB) and 25.61 dB at x1, and the summing nodes' common
  mode moved -56.5 mV/V during auto-zero.
- We traced it on a six-row copy of that deck at tt. The step moved the
  summing nodes by -565.5 uV and Csig's column-side plate by -464.8 uV,
  while Crst's plate and COL moved 1.8 uV. VBP and VBPC followed VDDH as
  their decoupling intends, VBN moved 0.4 uV and CMC 12 uV. Because the
  common-mode loop holds CMC, charge coupled onto CMC from VDDH is balanced
  by moving the outputs, by about -C(CMC to VDDH)/(2 Chold). The extracted
  core had 10.97 fF from CMC to VDDH against about 2 x 113 fF of hold
  capacitance, which gives -49 mV/V. The coupling was the CMC shield beside
  OUTP, which ran 0.4 um from the VDDH rail on Metal4 through the amplifier
  and most of the CMFB cell.
- As a check (not a mend), the same deck with that one capacitor deleted
  from the extracted netlist moved the summing nodes by -100.5 uV and gave
  62.5 dB.
- The mend is in the layout alone: a Metal4 VSS strip between each CMC
  shield and its rail, with the shields narrowed and moved 0.2 to 0.35 um
  inwards. CMC to VDDH fell from 10.97 to 1.03 fF and CMC to VSS rose from
  31.5 to 52.6 fF. The outputs' couplings barely moved, and core and
  core_array pass DRC and LVS. At tt the bench then gave 51.09 dB at x4
  and 52.28 dB at x1, with the common mode at -13.0 mV/V.
- The -13 mV/V that remains comes from CMC's couplings to nets that follow
  VDDH (1.03 fF to VDDH, 0.42 fF to VBP, 0.84 fF to the fold nodes) and a
  small shift of the current balance (VBNC moves +5 mV/V). Csig's plate
  also takes +7 to 8 mV/V of its own through its PMOS switch junctions and
  3.3 fF of wiring to VDDH, and the two partly cancel.
- The first run at ss_hot was refused by the measure, because its
  reference rows differed by 63.5 uV at x4. The dark pixels leak at 85 C,
  so each VR - VS falls by about 16 uV a row. The measure now judges the
  references with each pixel's own step taken out (they agree within
  2.1 uV) and reads the stepped row against the line through them.
- A step of the column's VSS is not rejected: -1.56 dB at x4 at tt, with
  the summing nodes following VSS at +1019 mV/V. The CMFB's sinks are
  referred to VSS, so the auto-zero level follows the column's own ground
  while Crst's plate follows COL, which the pixel holds to its own ground.
  Only a common-mode loop referred to VCM during auto-zero would reject
  it. No row of the specification judges it, and the datasheet states it
  as a requirement on the ground.
- The pixels' supply gives 24.4 dB at x4 and 20.6 dB at x1 at tt, and most
  of it happens at PD itself (the reset PMOS's well and the follower's
  drain). That is the pixel's own rejection, which the column passes on as
  signal.

CI time
-------

``.ci/run`` on a fresh clone of commit 82e8118 took 2493 s on 8 cores,
against the 30 minutes that CI aims at (1423 s on commit 0b25845). The
column configuration took 2415 s (its benches 2023 s, its faults 390 s),
with the core configuration's 1131 s beside it. On commit c15ef8c it took
2586 s: the column 2518 s (benches 2066 s, faults 451 s) and the core
985 s.

- The overexposure bench costs 324 to 344 s of CPU a corner and the psrr
  bench 276 to 312 s, about 2600 s at the four corners together. The
  residual fault reruns the model bench (about 160 to 330 s) at every
  corner.
- In that run the benches started in the order of their rows, and the two
  new benches ran last, on eight cores and with nothing left to fill them.
  Their rows now lead the project rows. That changed the column's wall
  time from 2439 to 2415 s only, because the fpn bench's eight seeds (740
  to 890 s each) and the core configuration's crosstalk bench hold the
  cores through most of the run.
- The aim is not met. What would bring it back is fewer rows in the two
  new benches (each reads x1 and x4, and the overexposure bench both
  orders, in one tran) or the conventional order of the overexposure
  bench as a make target of its own. Neither was tried.
