Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second reading of the plan added two
cases (DR11, DR12). The first column was then read as built and the
revised plan read again (DR13 to DR19). The change of the crowbar timing,
the longer CMFB preset and the doubled bias decoupling were reviewed by a
reader who had only the specification, the plan, the sequencer and the
netlists, working by hand (DR20 to DR23). The drawn core, the model and
the datasheet were then read as built, with three cores abutted at 20 um
run through the kit's DRC (DR24 to DR38), and the tileable core was read
as built, with a supply step and an overexposed row run on it (DR39 to
DR43), and core_array was run through a hand check of Metal5 spacing
(DR44). Each finding below gives the
failing case, its severity, the fix that went into the design and the
test or run that covers it. Results come from the run of ``.ci/run`` on a
fresh clone of commit 82e8118, with the core extracted and the rest of the
column on its schematic, unless marked otherwise. Earlier results that
the later work did not touch keep the run of commit 0b25845.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 20 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
     - Result
   * - DR1
     - high
     - x4 gain at ss_hot, where a 0.5/0.5 um row select drops 24 to 32 mV and
       pulls the gain 3.3 to 3.5 % under its centre.
     - Row select at W/L = 4 (2/0.5 um). Capacitor units centred for
       A_sf = 0.84.
     - gain bench at every corner prints A_sf and the row-select drop at VR
       and VS.
     - Met. A_sf 0.832 to 0.853 and a row-select drop of 3.4 to 8.5 mV (ss_hot), gain x4 3.961 to 4.043 over the corners on the extracted core, after the feedback unit was re-centred twice (design notes).
   * - DR2
     - high
     - Read noise at x4 and 85 C. A .noise deck in the hold state alone sees
       only the amplifier and would pass whatever the real figure is.
     - Four static .noise states, each term printed. Cs = 500 fF.
     - noise bench at every corner, at 85 C.
     - Met. 336.9 to 363.7 uV at 85 C on 82e8118, after the bias mend of DR38 (ff at 3.15 V worst); 338 to 365 uV on 0b25845. At tt: column samples 62 and 69 uV (pixel and load only, see DR13), follower 1/f 114 uV, summing node, switches and bias 293 uV, hold 124 uV, total 350 uV. The column load's own bias branch added about 18 uV at ff (design notes). The schematic gave 354 to 374 uV before the bias decoupling was doubled.
   * - DR3
     - medium
     - Start-up at x4. CMFB refreshes between the two sampling instants move
       the summing-node common mode, which reads as signal.
     - No cm1 or cm2 edge between clocks 8 and 77 (tightened from clock 19,
       see the design notes). Both phases preset while rst_n is low.
     - startup bench at every corner prints rows_to_valid and the output
       common mode at the s_sig and s_rst falls of rows 1 to 3;
       Icarus self-check of the refresh windows.
     - Met. rows_to_valid 2 at every corner, by design since the preset is held through the two rows before valid (DR18); the third row is within 0.013 mV on 82e8118 (0.11 to 0.63 mV on 0b25845).
   * - DR4
     - high
     - CPU time of the fpn bench (9 rows of 16 us, 8 seeds) fills the CI
       budget.
     - Hold length is a sequencer input; the fpn bench reads rows of 9.8 us.
       Each bench prints its CPU seconds per row.
     - every row bench prints cpu_s_per_row; CI prints the wall time of
       ``signoff run``.
     - 14 to 22 s of CPU a row at every corner, fpn 17.8 to 18.7 s a row, the crosstalk bench 34 to 38 s a row of three columns. The two signoff runs went side by side on 8 cores. On 82e8118 they took 2415 s of wall time for the column, with the overexposure and psrr benches and the residual fault, and 1131 s for the core with its crosstalk bench, and .ci/run took 2493 s, over the 30 minutes CI aims at (design notes, CI time); on 0b25845 they took 1392 and 856 s.
   * - DR5
     - medium
     - The fpn row cannot show the technique, and identical pixels repeat one
       waveform whatever the numerical error.
     - Planted +-100 uV reset-to-signal offsets on two pixels; conventional
       order and a bright row before a dark row in both orders.
     - fpn bench at its 8 seeds; project row fpn_planted (within 15 uV).
     - Met. FPN 1.6 to 6.5 uV in our order against 18.2 to 54.6 uV in the conventional order, with the extracted Cp of 1.084 fF. Planted error 0.7 to 7.8 uV. Bright-to-dark leak -0.0023 to +0.0006 % in our order against -0.075 to -0.124 % conventional. One seed at reltol 1e-6 agrees with 1e-5 (DR35).
   * - DR6
     - medium
     - Stability of the auto-zero configuration (unity gain) was not covered.
     - Both loops in auto-zero, x1 and x4.
     - stability bench at every corner.
     - Met. pm_diff 84.2 deg and pm_cm 83.9 deg worst on the extracted core, auto-zero the lowest for the differential loop.
   * - DR7
     - medium
     - Amplifier offset reaches the output at unity gain when Cf is shorted
       in auto-zero.
     - Cf's output-side plates held at VCM during auto-zero.
     - project row column_offset: spread of the column's dark offset over
       the fpn seeds.
     - Met after a fix. A first run gave 754 uV (sigma of 8 seeds), from the level shifter edge order in the Cf switches (design notes). Now 76 uV against 150 uV at tt, and 32 to 45 uV at the extreme corners (DR14). The block bench with an offset at the amplifier input was run by hand only.
   * - DR8
     - low
     - A model copying the reference's reciprocal Cp term is off by 2Cp/Cs.
     - The model takes Cs/(Cs + Cp).
     - model tests against the charge equations worked by hand in both
       orders; model bench at every corner.
     - Met. The model's x4 gain is within 0.0005 to 0.057 % of the transistors at the four corners on 82e8118 (row model_gain_x4, DR28), and was within 0.054 to 0.087 % on 0b25845, down from 0.29 to 0.39 % once each summing node stopped running under the other sampling capacitor (DR28). The copy with 10 fF added between the column-side plates was not run; the sequencer bench runs the model with Cp = 5 fF against the charge equations.
   * - DR9
     - low
     - Loop-gain error budgeted at x1's feedback factor.
     - A0 at least 74 dB, budgeted at beta = 0.16.
     - stability bench prints a0_db at every corner; model bench prints A0,
       beta at x4 and the loop gain.
     - Met. A0 80.0 to 81.1 dB in the stability bench at the four corners (printed, not a row). The model takes beta at x4 as 0.162 to 0.164 from the extracted capacitances and a loop gain of 64.3 to 65.3 dB, so the loop-gain term is under 0.06 %.
   * - DR10
     - low
     - Polarities of the PMOS reset, of Crst's input and of valid.
     - prst from a level shifter's OUTB; Crst on the input whose Cf returns
       to OUTP; valid low for two rows after reset.
     - readout bench (project row polarity); Icarus self-check of valid and
       of every non-overlapping pair.
     - Met. A bright pixel gives a positive output at every corner. The Icarus self-check passes.
   * - DR11
     - medium
     - CMFB refreshes through the hold kick each output by tens of millivolts
       while valid is high, so a single-slope converter would trip early.
     - cm1 and cm2 only in clocks 1 to 7, low while valid is high.
     - Icarus self-check; project row hold_still (peak-to-peak of the held
       output while valid is high); function rows judge the whole hold.
     - Met. Hold wander 43 to 52 uV peak to peak at every corner.
   * - DR12
     - medium
     - A bright row leaves both column-side plates low. At clock 5 they
       reconnect and push both summing nodes, and only the common-mode loop
       removes it before Csig freezes at clock 20. A model that takes only
       A_sf, capacitors, loop gain and settling would miss this residual.
     - The model's residual must add the common mode left at clock 20 after
       a bright row, from a block run at each corner.
     - fpn bench prints the bright-to-dark leak in both orders; the model
       row residual is on the pending list.
     - Met. On 0b25845 the model's row block read the common mode left between a bright and a dark row and added the part that moves before Crst is released; DR34 replaced that term with two slices that differ only in the previous row. On 82e8118 the residual is 6e-6 to 9.3e-5 % in our order and 0.095 to 0.115 % in the conventional order.
   * - DR13
     - medium
     - The stability bench carried its own sampling capacitors, switches,
       Cp and plate loads, so it would judge the schematic after the core
       was drawn. Per-device noise terms inside drawn blocks do not survive
       extraction.
     - Every bench instantiates the listed cells, ``core`` among them. The
       stability command opens the extracted core at its output cascodes;
       the noise deck names only devices outside the core.
     - sign-off notes of the column run.
     - Met. The notes name only sg13g2_buf_1, pixel, bias, col_load and
       level_shifter as simulated from their SPICE netlists.
   * - DR14
     - medium
     - Mismatch ran at tt only, while the column offset rests on the level
       shifter's edge order.
     - Rows fpn_x1_extremes and column_offset_extremes, 4 seeds at ss_hot,
       ss_cold and ff_cold on a dark-row bench of 7 rows.
     - dark bench, 12 runs, about 16 s of CPU a row.
     - Met. FPN 1.8 to 13.8 uV, offset spread 32 to 45 uV (sigma of 4).
   * - DR15
     - medium
     - The bench photodiode leaked up to 7 mV/us at 85 C, and the leak
       measure read a gain error as leak.
     - A MIM junction with a dark current of 10 fA at 85 C. The leak
       measure fits gain and offset to the reference and bright rows.
     - measure test with a planted 0.4 % gain error; readout x4 steps.
     - Met. The x4 full-scale row steps 250.9 to 251.3 mV over the corners
       (DR29).
       The fpn bench at the fast-hot crossing (ff, 85 C, 3.15 V, nominal
       devices, by hand) gave a leak of -0.0008 % in our order and
       -0.078 % in the conventional order.
   * - DR16
     - medium
     - Read noise margin of 6.5 % before extraction.
     - A design attempt above 380 uV: the crossing ss_hot_bcs read 385.6 uV
       on the extracted core, and VBN and VBP decoupling was doubled.
     - noise bench on the extracted core; ``make crossings``.
     - Met. 336.9 to 363.7 uV at the corners. The crossings (313 to 354 uV) were run on the core before it was redrawn.
   * - DR17
     - medium
     - Wires between separately drawn blocks are in no netlist.
     - The four cells are drawn into one block, ``core``, the drawn leaf.
     - core configuration (DRC, LVS, pitch, plate coupling); every column
       bench on the extracted core.
     - Met. DRC, LVS and every row of the core's configuration but the crosstalk row's tool item pass (DR24), 20 um wide, Cp 1.084 fF.
   * - DR18
     - medium
     - More bias decoupling lengthens the bias settling, so a preset
       released after 2.4 us captures a moving VBCM.
     - The CMFB preset is held through the two rows before valid.
     - startup bench at every corner with rst_n released 2.4 us after the
       supplies.
     - Met. rows_to_valid 2 at every corner.
   * - DR19
     - low
     - The model's fpn_ratio divides by zero in our order.
     - The model's error in our order holds the terms that remain, each
       from a block run.
     - model bench prints both FPNs and the ratio; a model test fails a
       zero FPN in our order.
     - Met. Switch charge against the column level, each plate's jump as its switch opens, the previous row from two slices and the column's return, each from a block run at the corner. On 82e8118 the model's dark FPN is 0.58 to 2.73 uV in our order against 29.4 to 34.6 uV conventional, a ratio of 11.0 to 59.7.
   * - DR20
     - high
     - With the crowbar closed in the hold, Cs stays in the loop, beta
       falls from about 0.65 to 0.16 and the hold noise term would grow by
       about 3.5 times if the estimate had taken the hold with xfer open.
     - None needed. The noise deck's hold state already has the crowbar
       closed and the output loads of the column.
     - noise bench, state D.
     - Met. The hold term reads 120 to 128 uV in the totals above.
   * - DR21
     - medium
     - The preset ties the outputs to VCM through the first two rows, so a
       bench that reads row 0 or 1 reads a preset row.
     - Every row bench skips its first two rows, and power and settling
       read row 2.
     - readout, gain, linearity, fpn, dark, settling and power decks.
     - Met. Settling step 0.995 to 1.017 V and power over row 2.
   * - DR22
     - low
     - valid falls on the edge that opens the crowbar, whose step of about
       1.4 mV arrives one level-shifter delay later.
     - None in the column. A converter must take the held output before
       valid falls, which the README states.
     - not run (no converter yet).
     - Open for the converter.
   * - DR23
     - low
     - With a hold of 0 clocks, valid never rises and rs never falls, so a
       preset worded as lasting until valid rises would never end.
     - None. The preset counts rows after reset, as the sequencer does.
     - Icarus self-check, which runs holds of 0 and 1 clock.
     - Met.
   * - DR24
     - high
     - The core does not tile. Three cores abutted at 20 um fail the kit's
       DRC (M5.b in 8 places at the Cf units' Metal5 plates, 0.035 um from
       the edge), while the core alone passes.
     - Spaced shapes keep half their rule from the left and right edges.
       ``core_array``, three cores at 20 um with each column's nets
       labelled apart and VDDH, VSS and VCM shared, is drawn by the same
       script and signed off beside the core.
     - core configuration: DRC and LVS of core and core_array; planted
       patch that moves the Cf units back to the edge, caught by
       core_array's DRC.
     - Met. DRC clean and LVS matched on core and core_array, core 20 um wide; the Cf-edge patch fails core_array's DRC. signoff run of the core configuration: 1131 s on 82e8118, OPEN only on the crosstalk row, which waits for the rest of the column to be drawn.
   * - DR25
     - medium
     - The sampling-switch gate lines couple unequally onto the two
       column-side plates, -0.05 fC against +0.10 fC per edge pair.
     - VSS sheets over both switch rows, both plate straps across both
       rows, gate ports on the Metal2 stubs, and the inner NMOS gate stubs
       trimmed on the extracted netlist.
     - coupling bench; rows gate_charge_srst, _ssig and _xfer (within
       0.01 fC).
     - Met. 0.0009, 0.0004 and 0.0073 fC (SRST, SSIG, XFER), against 0.10 to 0.18 fC before.
   * - DR26
     - medium
     - CMC runs beside OUTN only (4.63 against 0.75 fF).
     - CMC shields beside both outputs, CMC and VCM tracks swapped in the
       amplifier, VCM shields where the feedback straps end.
     - coupling bench; rows outp_outn_cmc, _vss, _vddh (within 0.5 fF).
     - Met. OUTP and OUTN differ by 0.27, 0.29 and 0.35 fF to CMC, VSS and VDDH.
   * - DR27
     - medium
     - The halves sit over different rails (X1PLATEP 16.0 fF to VSS and
       0.69 fF to VDDH, X1PLATEN 3.3 and 13.4 fF), so supply noise becomes
       a differential output common to every column.
     - The rails change sides twice along the Cf stack and under the hold
       capacitors, and every shield is VSS.
     - coupling bench; rows on PLATEP/N, X1PLATEP/N, X1INP/N and INP/N to
       VSS and VDDH. The supply-rejection bench is not built yet.
     - Met. Every mirrored pair within 0.11 fF of its partner to VSS and VDDH. The psrr bench rejects a VDDH step by 46.1 to 48.1 dB at x4 (DR42).
   * - DR28
     - medium
     - Each summing node runs under the other capacitor's plate (2.3 fF,
       three times Cp), and the model takes Cp alone.
     - Each summing node crosses to run beside its own crowbar terminal,
       under a 3 um VSS shield below the other plate.
     - coupling bench; rows crst_col_inp and csig_col_inn (under 0.5 fF).
       The model takes Cp, each plate's coupling to the other summing node
       and to COL, and Csig's own switch charge, and prints each one's
       share of the x4 gain.
     - Met. 0.429 and 0.448 fF against 2.30 fF before. The model's x4 gain is within 0.0005 to 0.057 % of the transistors (ss_hot the widest). At tt the shares are Cp -0.208 %, plate to the other summing node -0.087 %, plate to COL -0.168 % and Csig's switch charge +0.240 %.
   * - DR29
     - medium
     - The benches fall short of full scale at the slow corners (x4 step
       0.861 V at ss_hot, linearity at 524 to 527 mV, readout 486 of
       600 mV).
     - The bench photodiode has a step mode that lands within about 1 mV
       of the step at every corner. settling, linearity and readout print
       their largest step and refuse one more than 2 % short.
     - settling, linearity and readout at every corner; measure tests
       with a step 3 % short.
     - Met. Largest step 601.0 to 601.7 mV at x1 and 250.9 to 251.3 mV at x4 over the four corners. Linearity takes the column down to 0.976 V at ss_cold (1.04 V before).
   * - DR30
     - high
     - A run cut short passes: a table cut on a line boundary is scored
       with the full run's error.
     - Every row measure takes the number of rows its bench runs and fails
       on fewer or more.
     - a test for each measure with a table cut on a line boundary.
     - Met. 216 pytest cases pass, among them a cut table for every row measure.
   * - DR31
     - low
     - ``make bench-NAME CORNER=bogus`` empties the bench's run folder
       before the corner is refused, and an unset PDK_ROOT sends Magic to
       /ihp-sg13g2.
     - The Makefile refuses an unknown corner before anything runs,
       defaults PDK_ROOT and names a missing kit.
     - tests/test_makefile.py.
     - Met. Tried by the tests with CORNER=tt,ss_warm and PDK_ROOT=/nokit.
   * - DR32
     - medium
     - The model's slew rate is a switch spike, so it never slews and its
       settling is a formula.
     - The slew rate is read from 50 ns after xfer rises, past the
       crowbar's spike (about 2 ns), and the bench fails a slew rate whose
       product with tau exceeds the step. The model's settling is read on
       its held waveform and printed beside the transistors' settling of
       the same step, read by the model bench itself.
     - model bench at every corner.
     - Met. Slew 2.66 to 3.18 V/us (59 V/us before), slew times tau 0.40 to 0.52 V against a 1 V step. Model settling 0.98 to 1.40 us against 0.95 to 1.45 us on transistors over the corners (ss_hot the slowest in both).
   * - DR33
     - low
     - The model's read noise returns its input and is labelled a model
       figure.
     - The model runs the noise deck at 85 C, where the row is judged, and
       the datasheet gives read noise as the .noise estimate at 85 C with
       no model row. The model's noise figure adds that estimate to each
       read and is not an independent figure.
     - datasheet.
     - Met by labelling. The model's per-sample white and 1/f terms are not carried apart.
   * - DR34
     - medium
     - The residual sits at the simulator's floor, and the column's return
       from the crowbar level is not modelled.
     - The residual is the held-output difference of two slices that
       differ only in the previous row, with the floor (two identical
       slices) printed beside it, plus the column's return after the
       plates rejoin it at clock 5, with its time constant fitted on the
       transistor read, plus the auto-zero memory.
     - model bench at every corner.
     - Met. Residual 6e-6 to 9.3e-5 % of a full-scale row (ss_hot the largest), floor within 1.9e-6 %, column return time constant 73 to 126 ns.
   * - DR35
     - medium
     - The FPN ratio is the model's alone; our order's transistor FPN may
       be the simulator's floor; the spread used ddof 0.
     - The fpn bench prints the ratio and the pixel count of each seed,
       ``make fpn-seeds`` the RMS of each order over the seeds, and
       ``make fpn-reltol`` one seed at reltol 1e-4, 1e-5 and 1e-6. ddof 1.
     - fpn bench; make fpn-seeds in CI; make fpn-reltol by hand.
     - Met. Per seed at tt the ratio is 5.3 to 32.6; over the 8 seeds 39.3 against 3.9 uV RMS, a ratio of 10.0 on 24 and 32 pixels. Seed 6 at reltol 1e-4, 1e-5 and 1e-6 gave 5.06, 4.41 and 4.40 uV in our order, so the figure is the circuit's (design notes).
   * - DR36
     - low
     - cmsettle drives ideal gates and an ideal column; the noise hold
       state keeps CM1 closed; the 85 C noise points repeat ss at 3.15 V
       and never run ff at 3.15 V.
     - cmsettle runs the real column behind the sequencer, kit buffers
       and level shifters; CM1 and CM2 open in every noise state; the
       noise bench reads ss at 3.15 V (ss_hot) and 3.45 V (ss_cold) and ff
       at both (ff_cold).
     - cmsettle and noise at every corner.
     - Met. cm_move -1 to +2 uV on 82e8118 after the bias mend of DR38, and -13 to -20 uV on 0b25845 after the column load got bias lines of its own (it read -102 to -216 uV with the real column before, design notes). Noise 341.5 uV (ss, 3.15 V), 338.4 uV (ss, 3.45 V), 365.3 and 362.0 uV (ff, 3.15 and 3.45 V), 350.4 uV (tt).
   * - DR37
     - low
     - No circuit fault moves a model figure.
     - A planted slip draws the column load's sink at l = 20 um, about a
       fifth of its current, so the column comes back slowly after the
       plates rejoin it.
     - [[fault]] col_load_long_sink on the residual row.
     - Met. With the patch the model's residual at ss_hot is 0.127 % against 0.00009 % (limit 0.05 %), and its column-return time constant 300 ns against 126 ns (``make bench-model CORNER=ss_hot`` on a copy of 82e8118 with the patch applied). The transistors' x4 gain falls too, so model_gain_x4 also fails there (7.7 %).
   * - DR38
     - medium
     - A row that saturates the amplifier leaves 0.34 mV in the next dark
       row at ss, -20 C and 3.45 V.
     - The VBP branch of the bias carries three units (0.75 uA, 1 um
       fingers) so that VBP recovers from the amplifier's return from the
       rail before the first sample, and VBN has 2 pF of decoupling to hold
       the read noise. The bench photodiode clamps below VSS like a
       junction.
     - overexposure bench at every corner, x1 and x4 in both orders; row
       overexposure at 0.05 % of full scale in our order.
     - Met. 0.0022 to 0.036 % (ss_hot, x4, -91 uV at the pixel); 0.164 % at ss, -20 C, 3.45 V before the mend and 0.0083 % after. Conventional order 0.41 to 0.53 %.
   * - DR39
     - medium
     - The crosstalk figure carries the column's own settling, so it is
       read against an unsettled reference.
     - Not built yet; it comes with the drawn rest of the column.
     - crosstalk bench and measure.
     - Open, not built yet.
   * - DR40
     - low
     - The pending crosstalk row named a tool fault where signoff works as
       its help describes.
     - The pending reason names the four undrawn blocks it waits for.
     - signoff/pending.
     - Met for the wording. The row stays pending until the pixel, column load, bias and level shifters are drawn.
   * - DR41
     - low
     - The README's first command fails on a system Python that refuses
       pip outside a virtual environment.
     - The Makefile makes a virtual environment under build/venv from
       python3, installs requirements.txt into it, and puts it first on
       every target's PATH. .ci/run installs python3-venv and no Python
       package itself.
     - .ci/run with an empty HOME.
     - Met. ``make venv`` with /usr/bin first on the PATH and an empty HOME built the environment from Debian's python3, and .ci/run ran through it.
   * - DR42
     - high
     - A 10 mV VDDH step between the two samples of a dark x4 row moved the
       held output by 527 uV at the pixel (25.6 dB), because the auto-zero
       level followed VDDH at about -57 mV/V and Csig's floating plate
       carried the move.
     - The CMC shield beside OUTP ran 0.4 um from the VDDH rail (10.97 fF
       from CMC to VDDH, which the common-mode loop balances by moving the
       outputs). A Metal4 VSS strip now runs between each CMC shield and
       its rail (1.03 fF).
     - psrr bench at every corner, x1 and x4, with the column's VSS and the
       pixels' supply stepped too; row psrr_vddh_x4 at 40 dB.
     - Met. 46.1 to 48.1 dB at x4 (ff_cold the worst) and 46.4 to 48.2 dB at x1, the summing nodes at -13.3 to -16.0 mV/V. The column's VSS is not rejected (-1.6 dB), which no row judges and the datasheet states.
   * - DR43
     - medium
     - No pixel reset level was stated; a VDDH reset fails x4 gain at
       ss_hot. The ratings omitted the overexposed follower's
       gate-to-drain voltage.
     - Datasheet states both.
     - overexposure pd_min_v.
     - 4.27 V at ff_cold, run of 8085db8; VDDH reset not run.
   * - DR44
     - high
     - Three abutted cores break M5.e in six places: the Metal5 edge
       shields of neighbouring columns, 1.15 to 1.2 um wide, stand
       0.21 um apart over runs of 23 to 51 um, where the rule asks
       0.24 um. The kit's DRC as signoff runs it reports none of them.
     - The shields stop 0.12 um from the cell edge, half of M5.e.
     - A KLayout space check of Metal5 at 0.24 um beside lines wider than
       0.39 um over runs of more than 1 um, run by hand on core and
       core_array and not committed. No committed check guards the rule.
     - Met. The hand check found 6 places on the GDS of 00da084 and none
       in core or core_array on the GDS of 09e081d. In the run of .ci/run on c15ef8c the
       core configuration's DRC is clean and its LVS matched on both, and
       the Cf-edge patch fails core_array's DRC (M5.b, 8 places).
