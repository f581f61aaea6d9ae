# mimcap-column-cds

A column-parallel readout slice for a CMOS image sensor with 3T pixels, on
IHP SG13G2. It takes a pixel column to a held differential voltage by
correlated double sampling on two MIM capacitors, at a pin-selected gain of
x1 (full well, 0.6 V pixel swing) or x4 (low light, 0.25 V), and it spends
about 29 uW a column (29.3 uW at tt in the run below). Its main figure is
the dark pixel-to-pixel fixed pattern noise after CDS.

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

The CDS pair, the feedback network, the amplifier and its CMFB are drawn as
one block, `core` (20 um wide, 226.6 um tall, 4533 um2), which tiles: the
same script abuts three of them at the 20 um pitch as `core_array`. Both
pass the kit's DRC and LVS, and every transistor row below simulates the
extracted core (wiring capacitance from Magic), with the pixel, column
load, bias and level shifters on their schematics, and the pixels reset to
2.6 V. Figures are from the run of `.ci/run` on a fresh clone of commit
c15ef8c with an empty HOME, which exited 0 after 2586 s on 8 cores. In
it `signoff run signoff/column.toml` ended SIGNOFF PASS in 2518 s of wall time, and
`signoff run signoff/core.toml` ended SIGNOFF OPEN in 985 s, beside it.
That is longer than the 30 minutes CI aims at (design notes, CI time).
The core configuration is open on one row only, the crosstalk row, which
waits for the pixel, column load, bias and level shifters to be drawn
(signoff/pending). The datasheet (`doc/datasheet.rst`) gives the figures
over the corners.

| Row | Limit | Figure (worst) | Corner | Source | Status |
|---|---|---|---|---|---|
| function_tt: readout error | at most 2 %FS | 0.216 %FS | tt | extracted core | met |
| function: readout error | at most 4 %FS | 1.289 %FS | ss_hot | extracted core | met |
| fpn_x1: dark FPN at x1 | at most 150 uV | 6.8 uV | tt, seed 8 of 8 | extracted core | met |
| gain_x1 | 0.97 to 1.03 | 0.991 to 1.010 | ss_hot, ff_cold | extracted core | met |
| gain_x4 | 3.88 to 4.12 | 3.961 to 4.043 | ss_hot, ff_cold | extracted core | met |
| inl_x1 | at most 1 %FS | 0.127 %FS | ss_hot | extracted core | met |
| settling_x4 | at most 3 us | 1.45 us | ss_hot | extracted core | met |
| read_noise_x4 (85 C, .noise estimate) | at most 400 uV | 363.7 uV | ff_cold, worse of 3.15 and 3.45 V | extracted core | met |
| power | at most 70 uW | 29.3 uW | tt | extracted core | met |
| power_stretch | at most 40 uW | 29.3 uW | tt | extracted core | met |
| pm_diff | at least 60 deg | 84.2 deg | ff_cold | extracted core | met |
| pm_cm | at least 45 deg | 84.0 deg | ss_cold | extracted core | met |
| startup | at most 2 rows | 2 rows | every corner | extracted core | met |
| core pitch: drawn width | at most 20 um | 20 um | | layout | met |
| residual | at most 0.05 % | 0.00009 % | ss_hot | model | met |
| model_gain_x4: model against transistors | at most 1 % | 0.057 % | ss_hot | model and extracted core | met |
| fpn_ratio (stretch): conventional to ours | at least 3 | 11.0 | ss_hot | model, extracted Cp | met |
| logic_bench: failures of the sequencer bench | 0 | 0 of 105649 checks | | Icarus | met |
| logic_checks | at least 64 | 105649 | | Icarus | met |
| logic_reset: outputs unknown after reset | 0 | 0 of 30 read | | Icarus | met |
| flow_violations, slack_slow, slack_fast, flow_derate | 0, at least 0 ns, at least 0 ns, at least 5 % | 0, 0.382 ns, 0.147 ns, 5 % | slow and fast cell corners | OpenROAD flow | met (hold the worst check at both) |

Start-up takes two rows by design: the CMFB preset is held through the two
rows in which valid is low, and the third row's output is within 0.012 mV
of its steady value at every corner. Every bench that names full scale
reaches it at every corner: the largest step is 601.0 to 601.7 mV at x1
and 250.9 to 251.3 mV at x4.

Rows of the project's own, in the column configuration:

| Row | Limit | Figure (worst) | Corner | Source | Status |
|---|---|---|---|---|---|
| polarity: bright pixel gives OUTP - OUTN > 0 | 1 | 1 | every corner | extracted core | met |
| fpn_planted: +-100 uV planted pixels recovered | at most 15 uV | 5.7 uV | tt, seed 7 of 8 | extracted core | met |
| hold_still: held output peak to peak while valid | at most 0.25 mV | 0.052 mV | ff_cold | extracted core | met |
| column_offset: column offset spread over seeds | at most 150 uV | 79 uV | tt, sigma of 8 | extracted core | met |
| fpn_x1_extremes: dark FPN at the extreme corners | at most 150 uV | 11.6 uV | ss_hot, seed 4 of 4 | extracted core | met |
| column_offset_extremes: offset spread at the extreme corners | at most 150 uV | 51 uV | ss_hot, sigma of 4 | extracted core | met |
| cm_move: summing-node common mode between samples | -50 to 50 uV | 2 uV | ss_hot | extracted core | met |
| overexposure: a dark row after an overexposed row, our order, x1 and x4 | at most 0.05 % of full scale | 0.036 % | ss_hot, x4 | extracted core | met |
| psrr_vddh_x4: rejection of a 10 mV VDDH step between the samples | at least 40 dB | 46.1 dB | ff_cold | extracted core | met |
| shift_rise, shift_fall: level shifter delay | at most 20 ns | 2.23 / 2.75 ns | ss_hot | schematic | met |

And in the core configuration, read from the extracted core and
core_array:

| Row | Limit | Figure (worst) | Corner | Source | Status |
|---|---|---|---|---|---|
| DRC and LVS of core and core_array | clean, match | clean, match | | layout | met |
| plate_coupling: Cp between the column-side plates | 0.5 to 5 fF | 1.084 fF | | extracted core | met |
| gate_charge_srst, _ssig, _xfer: difference between the two plates' gate charge per 3.3 V edge pair | at most 0.01 fC | 0.0009, 0.0004, 0.0073 fC | | extracted core | met |
| crst_col_inp, csig_col_inn: a plate to the other capacitor's summing node | at most 0.5 fF | 0.429, 0.448 fF | | extracted core | met |
| outp_outn_cmc, _vss, _vddh: OUTP against OUTN | at most 0.5 fF apart | 0.27, 0.29, 0.35 fF | | extracted core | met |
| the same for PLATEP/N, X1PLATEP/N, X1INP/N and INP/N to CMC, VSS and VDDH (12 rows) | at most 0.5 fF apart | 0.108 fF or less | | extracted core | met |
| crosstalk: share of a neighbour's full-scale step, our order, x1 and x4 | at most 0.05 % | 0.034 % | ff_cold, x4 | extracted core_array | met as crosstalk/schematic; crosstalk itself pending until the rest of the column is drawn |
| crosstalk_conventional (stretch, printed beside it) | at most 0.05 % | 0.016 % | tt | extracted core_array | met |

The kit's DRC, as `signoff run` calls it, does not report M5.e (0.24 um
of Metal5 space beside a line wider than 0.39 um, over a run of more than
1 um) between the shapes of two abutted cores. The Metal5 edge shields of
neighbouring columns stood 0.21 um apart in six places of core_array
until they were drawn 0.12 um from the cell edge. A KLayout space check,
run by hand and not committed, found those six on the GDS of commit
00da084 and none in core or core_array on the GDS of commit 09e081d,
whose layout script this tree keeps; no committed check guards this rule
(design notes, tiling the core).

The crosstalk bench runs three full columns (each with its bias, column
load, level shifters, pixels and converter load) around the extracted
core_array, at x1 and x4, and reads the middle column while both
neighbours step full scale and the neighbours while the middle steps. In
our order it gave 0.013 to 0.034 % over the four corners, and 0.015 to
0.016 % in the conventional order at tt. signoff fails the row in a
configuration of kind analog because the bias, column load, level
shifters and pixel have no layout yet, and the item crosstalk/schematic
judges the same figure against the same limit until they are drawn. The extracted coupling from a column's summing nodes to its
neighbours' column-side plates is 0.025 fF each, and 0.050 fF from each
of its column-side plates to both neighbours' plates and summing nodes
together.

On the same extracted netlist the conventional sample order gave a dark
FPN of 19.8 to 84.1 uV and a bright-to-dark leak of -0.090 to -0.112 % of
the step over the 8 seeds at tt, against 0.38 to 6.8 uV and -0.0028 to
+0.0021 % in the parasitic-insensitive order. Over the seeds (`make
fpn-seeds`, RMS of each order) that is 46.9 against 4.0 uV, a ratio of
11.7 on 24 pixels in our order and 32 in the conventional one, and 2.9
at the least for one seed (seed 8, 19.8 against 6.8 uV). The extracted Cp
is 1.084 fF, so the conventional leak is close to Cp/(2 Cs) = 0.108 %.
On the core of commit 0b25845 one seed run again at reltol 1e-5 and 1e-6
(`make fpn-reltol`, design notes) gave the same FPN in our order within
0.01 uV, so that figure is the circuit's and not the simulator's floor;
that comparison was not run again on this design.

A 10 mV step of the column's VDDH between the two samples of a dark row
is rejected by 46.1 to 48.1 dB at x4 (ff_cold the worst) and 46.4 to
48.2 dB at x1. The column's own VSS is not rejected (-1.6 dB), because
the auto-zero level follows it, so the column's VSS and the pixel array's
ground must be one net (datasheet, supply rejection). An overexposed row,
its pixel clamped below VSS and the column at 0 V, leaves at most 0.036 %
of full scale in the next dark row in our order (ss_hot, x4), against
0.41 to 0.53 % in the conventional order.

The real-number model (`model/`) takes Cs, Cf, A_sf, loop gain,
bandwidths, slew and every extracted coupling of the two column-side
plates (Cp, each plate to the other summing node and to COL) from the
extracted netlist and short block runs at each corner, with each plate's
jump as its switch opens, the column's return after the plates rejoin it
and the previous row's mark from two slices that differ only in that row.
It never takes the x4 gain it is compared with. Over the four corners its
x4 gain is within 0.057 % of a two-row transistor read (each coupling's
share is printed: at tt Cp -0.208 %, plate to the other summing node
-0.087 %, plate to COL -0.168 % and Csig's switch charge +0.240 %), its
settling, read on its held waveform, is 0.98 to 1.40 us against 0.95 to
1.45 us on transistors, its dark FPN is 0.63 to 2.73 uV in our order
against 29.4 to 34.6 uV in the conventional one, and it leaves 9.1e-5 %
of a full-scale row in the next (0.095 to 0.115 % in the conventional
order) against a floor of two identical slices within 1.3e-6 %. The
model's read noise is the .noise estimate at 85 C added to each read, not
a figure of its own.

Six planted faults are caught in that run: a missing via in the layout
script fails the core's LVS, Cf units moved back to the cell edge fail
core_array's DRC, level-shifter latch loads drawn at 0.6/0.4 um fail
shift_fall at ss_cold, a column-load sink drawn at l = 0.4 um fails power
at tt, a column-load sink drawn at l = 20 um fails the model's residual
row at ss_hot, and xfer closing at clock 45 fails the sequencer bench. The
l = 20 um sink leaves about a fifth of the load's current, so the column
comes back slowly after the plates rejoin it at clock 5: the model's
column-return time constant, read from its transistor read, grows from
126 to 300 ns at ss_hot and its residual from 0.00009 % to 0.127 % of a
full-scale row, against 0.05 %. It shows at ss_hot alone.

![drawn core](doc/core.png)

The picture is made from the GDS of commit c15ef8c by `make doc/core.png`
(layout/core_png.py).

## Blocks

| file | block |
|---|---|
| `circuits/pixel.spice` | source follower 0.6/0.6 um and row select 2/0.5 um (PD COL RS VDDH VSS) |
| `circuits/col_load.spice` | cascoded column sink, 3 uA, on the bias mirror's VBNL and VBNCL in the column (COL VBN VBNC VSS) |
| `circuits/tgate.spice` | CMOS switch used everywhere (A B EN ENB VDDH VSS) |
| `circuits/cds_pair.spice` | Crst and Csig, sampling and crowbar switches (COL INP INN SRST SRSTB SSIG SSIGB XFER XFERB VDDH VSS) |
| `circuits/ota.spice` | folded-cascode amplifier, 3 uA (INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDDH VSS) |
| `circuits/cmfb.spice` | switched-capacitor common-mode feedback (OUTP OUTN CMC VCM VBCM CM1 CM1B CM2 CM2B VDDH VSS) |
| `circuits/feedback.spice` | Cf4 for x4, Cf1 added for x1, auto-zero and gain switches (INP INN OUTP OUTN AZ AZB G1 G1B VCM VDDH VSS) |
| `circuits/bias.spice` | bias mirror from a 0.5 uA reference, with lines of their own for the column load (IREF VBN VBNC VBP VBPC VBCM VBNL VBNCL VDDH VSS) |
| `circuits/level_shifter.spice` | 1.2 V to 3.3 V shifter with true and complement outputs (IN OUT OUTB VDDL VDDH VSS) |
| `circuits/core.spice` | the drawn block: CDS pair, feedback, amplifier and CMFB (COL OUTP OUTN VCM VBN VBNC VBP VBPC VBCM, the switch controls and their complements, VDDH VSS) |
| `circuits/core_array.spice` | three cores abutted at the 20 um pitch, each column's nets apart, VCM VDDH VSS shared |
| `circuits/column.spice` | the column (COL OUTP OUTN VCM IREF SRST SSIG AZ XFER CM1 CM2 G1 VDDL VDDH VSS), and column_drive, its bias and column load (column_bias) and level shifters (column_shift) around the core, which the power bench places on supplies of their own |
| `layout/core.tcl` | Magic script that draws the four cells from the kit's device generators, stacks them into `core` and abuts three cores into `core_array` |
| `rtl/cds_sequencer.sv` | row sequencer, both sample orders, gain, order and hold length taken at row start |
| `benches/sequencer_reset.sv` | Icarus reset test of the sequencer: every input known, reset, no output x or z |
| `benches/sequencer_check.sv` | self-checking Icarus bench of the sequencer around four column models |
| `model/column_model.sv`, `model/column_frame.sv` | real-number model of the column, and its frame-level run behind the sequencer |
| `model/bench.py`, `model/blocks/` | the model's sign-off bench: block runs at the corner, the model's parameters, a two-row transistor x4 read, and the frame run in Icarus |
| `flow/` | the sequencer through the stock OpenROAD flow on the SG13G2 cells: config.mk, constraint.sdc, and flow.py, which runs it and reads the routing violations and each corner's slack |
| `benches/crosstalk.spice`, `measure/crosstalk.py` | three columns around the drawn core_array, and the share of a neighbour's step that a column reads |
| `benches/psrr.spice`, `measure/psrr.py` | 10 mV steps on the column's VDDH, its VSS and the pixels' supply between the two samples of dark rows, and the rejection of each |
| `benches/overexposure.spice`, `measure/overexposure.py` | an overexposed row between dark rows at x1 and x4 in both orders, and the mark it leaves in the next row |
| `measure/conversion.py` | the pixel node's capacitance and conversion gain, from a power-bench row of known charge |
| `benches/sequencer_trace.sv`, `doc/timing.py` | a trace of the sequencer's outputs in Icarus, and the datasheet's timing diagram made from it |
| `doc/plots.py` | the datasheet's plots, made from a sign-off run of the column |

The row sequencer must hold rst_n low for at least 2.4 us after the
supplies are up. In reset it keeps auto-zero, both sampling switches and
both CMFB phases closed, which presets every capacitor. The CMFB preset is
held through the first two rows, in which valid stays low. The crowbar
closes at clock 48 and stays closed through the hold, and it opens on the
clock edge that starts the next row, where valid falls. A converter must
therefore take the held output before valid falls.

## Running it

`signoff` is a tool this project needs: it runs every bench at every corner
and holds each figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. ngspice 45 with the d_cosim Icarus library,
Icarus Verilog, Magic, KLayout and the IHP SG13G2 kit must be installed.
The kit is looked for under `PDK_ROOT` (default `/opt/pdk`), and every
make target but `clean` and `pending` stops with a message when it is not
there. The Makefile makes a Python virtual environment under build/venv
from the system's python3, installs requirements.txt into it and puts it
first on the PATH of every target, so nothing is installed into the
system's Python. ngspice lowercases the path of the sequencer's Icarus
image, so the project must sit at a path without capitals.

Read a column at typical and print the held outputs:

    make read

This builds the Python environment, the sequencer model and the core's
layout, then runs the
readout bench at tt: five rows at x1, x4, x1, x4 and x1 whose pixels step
0, 0.1, 0.6, 0.25 and 0.09 V. The first two are read while valid is still
low and are not judged. It prints one line of figures (cpu_s, error_pct_fs, hold_wander_mv,
sign_ok, the largest step at each gain, and each judged row's error, step
and held output), then one line for each row it judges (function_tt,
function, polarity, hold_still) and the cells it took from their
schematics. On commit f579442, with the build already made, it took 97 s
of wall time (95 s of CPU, 19 s a row).

Pass the tests (pytest, then both sign-offs side by side, the fpn figures
over the seeds and the pending list):

    .ci/run

signoff labels every row of a configuration of kind models (column.toml)
"met on the schematic" and writes netlist=schematic in its values.csv,
also where a cell is simulated from its extracted layout. Its notes name
the cells simulated from their SPICE netlists, and `core` is never among
them: every column bench simulates the extracted core.

| target | what it does |
|---|---|
| `make` or `make build` | the Python environment under build/venv, the sequencer's Icarus models and the layout |
| `make layout` | core.gds and core_array.gds under build/layout |
| `make test` | pytest |
| `make signoff` | `signoff run` on signoff/core.toml and signoff/column.toml at once, each with its wall time |
| `make fpn-seeds` | the fpn bench's figures over the 8 seeds of the last sign-off run |
| `make pending` | prints signoff/pending |
| `make check` | test, signoff, fpn-seeds and pending, as CI runs them |
| `make read` | the readout bench at tt |
| `make bench-NAME CORNER=ss_hot` | one bench of column.toml at one or more corners (tt, ss_hot, ss_cold, ff_cold, with commas): readout, gain, linearity, settling, fpn, dark, overexposure, psrr, noise, power, stability, startup, levelshift, cmsettle, model, sequencer, flow |
| `make crossings` | the short block benches at the crossings of the specification's ranges, outside CI |
| `make iref-range` | the last readout run at tt again with the reference current at 0.25, 0.35, 0.5, 0.7 and 1 uA, outside CI |
| `make fpn-reltol` | one seed (FPN_SEED, 6) of the last fpn run again at reltol 1e-4, 1e-5 and 1e-6, outside CI |
| `make plots RUN_NAME="..."` | the datasheet's plots from build/signoff/column |
| `make doc/core.png` | the picture of the drawn core from the built GDS |
| `make doc/timing.png` | the timing diagram of one row from an Icarus run of the sequencer |
| `make clean` | removes build/ |

The plots need matplotlib. Open items stand in `signoff/pending`. The
datasheet is `doc/datasheet.rst`, design notes are in
`doc/design_notes.rst` and the plan's review in `doc/design_review.rst`.
