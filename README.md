# mimcap-column-cds

A column-parallel readout slice for a CMOS image sensor with 3T pixels, on
IHP SG13G2. It takes a pixel column to a held differential voltage by
correlated double sampling on two MIM capacitors, at a pin-selected gain of
x1 (full well, 0.6 V pixel swing) or x4 (low light, 0.25 V), and it spends
about 20 uW a column (20.1 uW at tt in the run below). Its main figure is the dark pixel-to-pixel fixed
pattern noise after CDS.

The sample order is parasitic-insensitive. Both capacitors are first
connected to the column while it carries the pixel's signal level, so the
coupling Cp between their column-side plates only sees this pixel's
reset-to-signal step and never the previous row's level. A conventional
order is kept in the sequencer as a test mode.

```
          VDDH
           |                  s_sig     Csig 500f
  PD --| SF 0.6/0.6      +----o/ o----||-----+------ INP --+---------+
           |             |       xfer        |     Cf      |  folded |-- OUTP
  RS --| RS 2/0.5        |       o/ o (Cp)   |    (x1/x4)  | cascode |
           |             |    s_rst     Crst 500f          |  OTA    |-- OUTN
           +---- COL ----+----o/ o----||-----+------ INN --+---------+
                 |                                     SC CMFB to VCM, auto-zero
             col_load 3 uA                 (all switches 3.3 V, gates from
                                            1.2 V via level shifters)
  cds_sequencer (1.2 V, 10 MHz): rs prst s_sig s_rst az xfer cm1 cm2 g1 valid
```

## Results

Figures from the schematic (transistors with estimated wire loads), from
the run of `.ci/run` on a fresh clone of commit 0d005f8 (`signoff run
signoff/column.toml`, 576 s of wall time on 8 cores, SIGNOFF OPEN). Nothing is drawn or extracted yet, and the
real-number model is not built, so its rows are open.

| Row | Limit | Figure (worst) | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt: readout error | at most 2 %FS | 0.532 %FS | tt | schematic | met |
| function: readout error | at most 4 %FS | 1.52 %FS | ff_cold | schematic | met |
| fpn_x1: dark FPN at x1 | at most 150 uV | 8.0 uV | tt, seed 4 of 8 | schematic | met (extracted run open) |
| gain_x1 | 0.97 to 1.03 | 0.991 to 1.014 | ss_hot, ff_cold | schematic | met (extracted run open) |
| gain_x4 | 3.88 to 4.12 | 3.965 to 4.064 | ss_hot, ff_cold | schematic | met (extracted run open) |
| inl_x1 | at most 1 %FS | 0.064 %FS | ff_cold | schematic | met (extracted run open) |
| settling_x4 | at most 3 us | 1.20 us | ss_hot | schematic | met (extracted run open) |
| read_noise_x4 (85 C, .noise estimate) | at most 400 uV | 374 uV | ff_cold | schematic | met |
| power | at most 70 uW | 20.1 uW | tt | schematic | met |
| power_stretch | at most 40 uW | 20.1 uW | tt | schematic | met |
| pm_diff | at least 60 deg | 86.3 deg | ff_cold | schematic | met |
| pm_cm | at least 45 deg | 83.6 deg | ss_cold | schematic | met |
| startup | at most 2 rows | 1 row | tt, ss_hot, ss_cold | schematic | met |
| residual | at most 0.05 % | not measured | | model | pending (model not built) |
| model_gain_x4 | at most 1 % | not measured | | model | pending (model not built) |
| fpn_ratio (stretch) | at least 3 | not measured | | model | model not built |
| logic_bench, logic_checks, logic_reset | 0, at least 64, 0 | not measured | | | pending (bench around the model not built) |
| flow_violations, slack_slow, slack_fast, flow_derate | 0, 0 ns, 0 ns, 5 % | not measured | | | pending (flow not built) |

Rows of the project's own:

| Row | Limit | Figure (worst) | Corner | Source | Status |
|---|---|---|---|---|---|
| polarity: bright pixel gives OUTP - OUTN > 0 | 1 | 1 | every corner | schematic | met |
| fpn_planted: +-100 uV planted pixels recovered | at most 15 uV | 8.3 uV | tt, seed 5 of 8 | schematic | met |
| hold_still: held output peak to peak while valid | at most 0.25 mV | 0.021 mV | ss_hot | schematic | met |
| column_offset: column offset spread over seeds | at most 150 uV | 48 uV | tt, sigma of 8 | schematic | met |
| cm_move: summing-node common mode between samples | -50 to 50 uV | -7 uV | ss_hot | schematic | met |
| shift_rise, shift_fall: level shifter delay | at most 20 ns | 2.23 / 2.75 ns | ss_hot | schematic | met |

In the same run the conventional sample order gave a dark FPN of 29 to
93 uV and a bright-to-dark leak of -0.23 to -0.26 % of the step, against
1.6 to 8.0 uV and under 0.003 % in the parasitic-insensitive order.


## Blocks

| file | block |
|---|---|
| `circuits/pixel.spice` | source follower 0.6/0.6 um and row select 2/0.5 um (PD COL RS VDDH VSS) |
| `circuits/col_load.spice` | cascoded column sink, 3 uA (COL VBN VBNC VSS) |
| `circuits/tgate.spice` | CMOS switch used everywhere (A B EN ENB VDDH VSS) |
| `circuits/cds_pair.spice` | Crst and Csig, sampling and crowbar switches, Cp (COL INP INN SRST SRSTB SSIG SSIGB XFER XFERB VDDH VSS) |
| `circuits/ota.spice` | folded-cascode amplifier, 3 uA (INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDDH VSS) |
| `circuits/cmfb.spice` | switched-capacitor common-mode feedback (OUTP OUTN CMC VCM VBCM CM1 CM1B CM2 CM2B VDDH VSS) |
| `circuits/feedback.spice` | Cf4 for x4, Cf1 added for x1, auto-zero and gain switches (INP INN OUTP OUTN AZ AZB G1 G1B VCM VDDH VSS) |
| `circuits/bias.spice` | bias mirror from a 0.5 uA reference (IREF VBN VBNC VBP VBPC VBCM VDDH VSS) |
| `circuits/level_shifter.spice` | 1.2 V to 3.3 V shifter with true and complement outputs (IN OUT OUTB VDDL VDDH VSS) |
| `circuits/column.spice` | the column: ports COL OUTP OUTN VCM IREF SRST SSIG AZ XFER CM1 CM2 G1 VDDL VDDH VSS |
| `rtl/cds_sequencer.sv` | row sequencer, both sample orders, gain, order and hold length taken at row start |

The row sequencer must hold rst_n low for at least 2.4 us after the
supplies are up. In reset it keeps auto-zero, both sampling switches and
both CMFB phases closed, which presets every capacitor; valid stays low for
the first two rows.

## Running it

`signoff` is a tool this project needs: it runs every bench at every corner
and holds each figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. ngspice 45 with the d_cosim Icarus library,
Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT` must be installed.

Read a column at typical and print the held outputs:

    python3 -m pip install -r requirements.txt && make read

Pass the tests (pytest, then the whole sign-off, then the pending list):

    .ci/run

Other targets: `make test`, `make signoff`, and `make bench-NAME CORNER=ss_hot`
for one bench at one corner (readout, gain, linearity, settling, fpn, noise,
power, stability, startup, levelshift, cmsettle). Open items stand in
`signoff/pending`. Design notes are in `doc/design_notes.rst` and the plan's
review in `doc/design_review.rst`.
