Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second reading of the plan added two
cases (DR11, DR12). The first column was then read as built and the
revised plan read again (DR13 to DR19). The change of the crowbar timing,
the longer CMFB preset and the doubled bias decoupling were reviewed by a
reader who had only the specification, the plan, the sequencer and the
netlists, working by hand (DR20 to DR23). Each finding below gives the
failing case, its severity, the fix that went into the design and the
test or run that covers it. Results come from the run of ``.ci/run`` on a
fresh clone of commit bfe818f, with the core extracted and the rest of the
column on its schematic, unless marked otherwise.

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
     - Met. A_sf 0.832 to 0.853 and a row-select drop of 3.4 to 8.5 mV (ss_hot), gain x4 3.963 to 4.043 over the corners on the extracted core, after the feedback unit was re-centred (design notes).
   * - DR2
     - high
     - Read noise at x4 and 85 C. A .noise deck in the hold state alone sees
       only the amplifier and would pass whatever the real figure is.
     - Four static .noise states, each term printed. Cs = 500 fF.
     - noise bench at every corner, at 85 C.
     - Met. 324 to 343 uV at 85 C (ff_cold worst). At tt: column samples 62 and 69 uV (pixel and load only, see DR13), follower 1/f 114 uV, summing node, switches and bias 270 uV, hold 125 uV, total 332 uV. The schematic gave 354 to 374 uV before the bias decoupling was doubled.
   * - DR3
     - medium
     - Start-up at x4. CMFB refreshes between the two sampling instants move
       the summing-node common mode, which reads as signal.
     - No cm1 or cm2 edge between clocks 8 and 77 (tightened from clock 19,
       see the design notes). Both phases preset while rst_n is low.
     - startup bench at every corner prints rows_to_valid and the output
       common mode at the s_sig and s_rst falls of rows 1 to 3;
       Icarus self-check of the refresh windows.
     - Met. rows_to_valid 2 at every corner, by design since the preset is held through the two rows before valid (DR18); the third row is within 0.09 to 0.57 mV. The output common mode moves by at most 0.22 mV between the s_sig and s_rst falls of rows 1 to 3.
   * - DR4
     - high
     - CPU time of the fpn bench (9 rows of 16 us, 8 seeds) fills the CI
       budget.
     - Hold length is a sequencer input; the fpn bench reads rows of 9.8 us.
       Each bench prints its CPU seconds per row.
     - every row bench prints cpu_s_per_row; CI prints the wall time of
       ``signoff run``.
     - 14 to 20 s of CPU a row at every corner, fpn 16.5 to 17.4 s a row. signoff run took 963 s of wall time on 8 cores for the column, the flow and the model included, and 8 s for the core.
   * - DR5
     - medium
     - The fpn row cannot show the technique, and identical pixels repeat one
       waveform whatever the numerical error.
     - Planted +-100 uV reset-to-signal offsets on two pixels; conventional
       order and a bright row before a dark row in both orders.
     - fpn bench at its 8 seeds; project row fpn_planted (within 15 uV).
     - Met. FPN 1.6 to 10.4 uV in our order against 13.0 to 39.5 uV in the conventional order, with the extracted Cp of 0.758 fF. Planted error 3.5 to 13.6 uV. Bright-to-dark leak -0.004 to +0.0015 % in our order against -0.057 to -0.087 % conventional. reltol 1e-6 was not run.
   * - DR6
     - medium
     - Stability of the auto-zero configuration (unity gain) was not covered.
     - Both loops in auto-zero, x1 and x4.
     - stability bench at every corner.
     - Met. pm_diff 84.0 deg and pm_cm 83.4 deg worst on the extracted core, auto-zero the lowest for the differential loop.
   * - DR7
     - medium
     - Amplifier offset reaches the output at unity gain when Cf is shorted
       in auto-zero.
     - Cf's output-side plates held at VCM during auto-zero.
     - project row column_offset: spread of the column's dark offset over
       the fpn seeds.
     - Met after a fix. A first run gave 754 uV (sigma of 8 seeds), from the level shifter edge order in the Cf switches (design notes). Now 42 uV against 150 uV at tt, and 39 to 60 uV at the extreme corners (DR14). The block bench with an offset at the amplifier input was run by hand only.
   * - DR8
     - low
     - A model copying the reference's reciprocal Cp term is off by 2Cp/Cs.
     - The model takes Cs/(Cs + Cp).
     - model tests against the charge equations worked by hand in both
       orders; model bench at every corner.
     - Met. The model's x4 gain is within 0.29 to 0.39 % of the transistors at the four corners (row model_gain_x4). The copy with 10 fF added between the column-side plates was not run; the sequencer bench runs the model with Cp = 5 fF against the charge equations.
   * - DR9
     - low
     - Loop-gain error budgeted at x1's feedback factor.
     - A0 at least 74 dB, budgeted at beta = 0.16.
     - stability bench prints a0_db at every corner; model bench prints A0,
       beta at x4 and the loop gain.
     - Met. A0 80.0 to 81.1 dB in the stability bench at the four corners (printed, not a row). The model takes beta at x4 as 0.164 to 0.165 from the extracted capacitances and a loop gain of 64.4 to 65.4 dB, so the loop-gain term is under 0.06 %.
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
     - Met. Hold wander 23 to 42 uV peak to peak at every corner.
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
     - Met. The model's row block reads the common mode left at clock 20 after a bright row against a dark one (-2.5 to -3.1 mV) and the part of it that moves before Crst is released at clock 46 (-3.0 to -9.2 uV per volt of the bright row's column step), and the model adds that part to the previous row's memory. Its residual is 0.0003 to 0.0009 % in our order and 0.069 to 0.084 % in the conventional one. On transistors the leak in our order is under 0.004 %.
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
     - Met. FPN 2.2 to 9.7 uV, offset spread 39 to 60 uV (sigma of 4).
   * - DR15
     - medium
     - The bench photodiode leaked up to 7 mV/us at 85 C, and the leak
       measure read a gain error as leak.
     - A MIM junction with a dark current of 10 fA at 85 C. The leak
       measure fits gain and offset to the reference and bright rows.
     - measure test with a planted 0.4 % gain error; readout x4 steps.
     - Met. The x4 full-scale row steps 202 to 242 mV over the corners.
       The fpn bench at the fast-hot crossing (ff, 85 C, 3.15 V, nominal
       devices, by hand) gave a leak of -0.0008 % in our order and
       -0.078 % in the conventional order.
   * - DR16
     - medium
     - Read noise margin of 6.5 % before extraction.
     - A design attempt above 380 uV: the crossing ss_hot_bcs read 385.6 uV
       on the extracted core, and VBN and VBP decoupling was doubled.
     - noise bench on the extracted core; ``make crossings``.
     - Met. 324 to 343 uV at the corners, 313 to 354 uV at the crossings.
   * - DR17
     - medium
     - Wires between separately drawn blocks are in no netlist.
     - The four cells are drawn into one block, ``core``, the drawn leaf.
     - core configuration (DRC, LVS, pitch, plate coupling); every column
       bench on the extracted core.
     - Met. SIGNOFF PASS for the core, 20 um wide, Cp 0.758 fF.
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
     - Met. Switch charge against the column level (-84 to -303 uV/V), the common-mode move and the auto-zero memory, each from a block run at the corner. The model's dark FPN is 0.83 to 2.9 uV in our order against 20.7 to 24.4 uV conventional, a ratio of 7.3 to 29.
   * - DR20
     - high
     - With the crowbar closed in the hold, Cs stays in the loop, beta
       falls from about 0.65 to 0.16 and the hold noise term would grow by
       about 3.5 times if the estimate had taken the hold with xfer open.
     - None needed. The noise deck's hold state already has the crowbar
       closed and the output loads of the column.
     - noise bench, state D.
     - Met. The hold term reads 122 to 129 uV in the totals above.
   * - DR21
     - medium
     - The preset ties the outputs to VCM through the first two rows, so a
       bench that reads row 0 or 1 reads a preset row.
     - Every row bench skips its first two rows, and power and settling
       read row 2.
     - readout, gain, linearity, fpn, dark, settling and power decks.
     - Met. Settling step 0.85 to 1.03 V and power over row 2.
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
