Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second reading of the plan added two
cases (DR11, DR12). Each finding below gives the failing case, its
severity, the fix that went into the design and the test or run that
covers it. Results come from the schematic (transistors with estimated wire loads) in
the run of ``.ci/run`` on a fresh clone of commit 0d005f8, unless marked
otherwise.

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
     - Met. A_sf 0.832 to 0.853 and a row-select drop of 3.4 to 8.5 mV (ss_hot), gain x4 3.965 to 4.064 over the corners.
   * - DR2
     - high
     - Read noise at x4 and 85 C. A .noise deck in the hold state alone sees
       only the amplifier and would pass whatever the real figure is.
     - Four static .noise states, each term printed. Cs = 500 fF.
     - noise bench at every corner, at 85 C.
     - Met. 354 to 374 uV at 85 C (ff_cold worst). At tt: column samples 83 and 87 uV, follower 1/f 115 uV, summing node and bias 296 uV, hold 127 uV, total 362 uV. No switch term was negative.
   * - DR3
     - medium
     - Start-up at x4. CMFB refreshes between the two sampling instants move
       the summing-node common mode, which reads as signal.
     - No cm1 or cm2 edge between clocks 8 and 77 (tightened from clock 19,
       see the design notes). Both phases preset while rst_n is low.
     - startup bench at every corner prints rows_to_valid and the output
       common mode at the s_sig and s_rst falls of rows 1 to 3;
       Icarus self-check of the refresh windows.
     - Met. rows_to_valid 0 to 1. The output common mode moves by -0.011 to -0.063 mV between the s_sig and s_rst falls of rows 1 to 3 over the corners.
   * - DR4
     - high
     - CPU time of the fpn bench (9 rows of 16 us, 8 seeds) fills the CI
       budget.
     - Hold length is a sequencer input; the fpn bench reads rows of 9.8 us.
       Each bench prints its CPU seconds per row.
     - every row bench prints cpu_s_per_row; CI prints the wall time of
       ``signoff run``.
     - 13 to 20 s of CPU a row at every corner, fpn 16 to 17 s a row. signoff run took 576 s of wall time on 8 cores.
   * - DR5
     - medium
     - The fpn row cannot show the technique, and identical pixels repeat one
       waveform whatever the numerical error.
     - Planted +-100 uV reset-to-signal offsets on two pixels; conventional
       order and a bright row before a dark row in both orders.
     - fpn bench at its 8 seeds; project row fpn_planted (within 15 uV).
     - Met. FPN 1.6 to 8.0 uV in our order against 29 to 93 uV in the conventional order. Planted error 4.5 to 8.3 uV. Bright-to-dark leak -0.001 to 0.002 % in our order against -0.23 to -0.26 % conventional.
   * - DR6
     - medium
     - Stability of the auto-zero configuration (unity gain) was not covered.
     - Both loops in auto-zero, x1 and x4.
     - stability bench at every corner.
     - Met. pm_diff 86.3 deg and pm_cm 83.5 deg worst, auto-zero the lowest.
   * - DR7
     - medium
     - Amplifier offset reaches the output at unity gain when Cf is shorted
       in auto-zero.
     - Cf's output-side plates held at VCM during auto-zero.
     - project row column_offset: spread of the column's dark offset over
       the fpn seeds.
     - Met after a fix. A first run gave 754 uV (sigma of 8 seeds), from the level shifter edge order in the Cf switches (design notes). Now 48 uV against 150 uV. The block bench with an offset at the amplifier input was run by hand only.
   * - DR8
     - low
     - A model copying the reference's reciprocal Cp term is off by 2Cp/Cs.
     - The model takes Cs/(Cs + Cp).
     - Not built yet: the model is on the pending list.
     - not run
   * - DR9
     - low
     - Loop-gain error budgeted at x1's feedback factor.
     - A0 at least 74 dB, budgeted at beta = 0.16.
     - stability bench prints a0_db at every corner.
     - Met. A0 80.6 to 81.6 dB in the stability bench at the four corners (printed, not a row).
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
     - Met. Hold wander 5 to 21 uV peak to peak at every corner.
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
     - Held for the plan. The block bench cmsettle prints the common mode left at clock 20 after a bright row (cm_residual_uv) and the move between the samples (cm_move -2 to -8 uV). The leak in our order is under 0.003 % on transistors. The model is not built.
