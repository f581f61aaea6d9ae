Design notes
============

Failures met while building the first column, each with its cause and the
fix that went in. Every figure here is from the schematic. Unless a commit
is named, it comes from a hand run or a ``signoff sim`` run at the corner
named, made while the design was still changing, so it describes the
failure and not the current design. The current figures are in the README.

Photodiode junction
-------------------

- The kit's ``dantenna`` diode of 16 um² leaked 0.2 nA at 27 C even at
  0.1 V reverse bias. That discharges a 10 fF node at 13 mV/us, so a dark
  pixel read as bright.
- The bench photodiode is now the drain of an off ``sg13_hv_nmos``
  (w=25u l=2u ng=2), about 10 fF at 2.3 V with 6 pA of leakage at 85 C.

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
