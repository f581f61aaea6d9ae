mimcap-column-cds datasheet
===========================

The column slice reads one column of a 3T-pixel CMOS image sensor on IHP
SG13G2 and holds a differential voltage for a column-parallel converter.
It samples each pixel's signal and reset levels on two 500 fF MIM
capacitors, Csig and Crst, and transfers their difference onto a
switched-capacitor feedback network around a folded-cascode amplifier,
at a gain of x1 (0.6 V pixel swing) or x4 (0.25 V). Auto-zero stores the
amplifier's offset on the sampling and feedback capacitors, and a
switched-capacitor CMFB sets the output common mode.

Both capacitors are connected to the column while it carries the pixel's
signal level. Csig is released first, the pixel is reset, and Crst follows
the column to the reset level. The coupling Cp between the two
column-side plates therefore only sees this pixel's reset-to-signal step,
which gives a fixed gain term Cs/(Cs + Cp) and no offset. In the
conventional order, which the sequencer keeps as a test mode, Cp also
carries the previous row's level and the follower's absolute level into
the held output.

The column contains the pixel's column load, the CDS pair with its
switches, the feedback network, the amplifier and its CMFB, the bias
generator and one level shifter per switch pair. The CDS pair, the
feedback network, the amplifier and the CMFB are drawn as one block,
``core``. A synthesisable row sequencer (``cds_sequencer``) on the 1.2 V
logic supply issues the controls for the whole sensor.

Figures
-------

Every figure on this page is from the run of ``.ci/run`` on a fresh clone
of commit c15ef8c (``signoff run signoff/column.toml``), unless a section
names another run. The source column says where each figure comes from:
``extracted`` is a transistor simulation with the drawn core's extracted
netlist (wiring capacitance from Magic) and the pixel, column load, bias
and level shifters on their schematics, ``model`` is the real-number model
with its parameters from block runs at the same corner, and ``layout`` is
the drawn core. The corners are tt (3.3 V, 27 C), ss_hot (3.15 V, 85 C,
worst-case passives), ss_cold (3.15 V, -20 C, worst-case passives) and
ff_cold (3.45 V, -20 C, best-case passives). Mismatch rows take 8 fixed
seeds at tt, or 4 at each extreme corner.

Pins
----

.. list-table:: Column (``circuits/column.spice``)
   :header-rows: 1
   :widths: 12 10 50

   * - Pin
     - Type
     - Function
   * - COL
     - analog
     - column line, driven by the selected pixel's follower
   * - OUTP, OUTN
     - analog out
     - held differential output, OUTP - OUTN positive for light
   * - VCM
     - analog in
     - output common-mode reference, 1.65 V
   * - IREF
     - current in
     - bias reference, 0.5 uA sourced into the pin
   * - SSIG, SRST
     - 1.2 V logic
     - signal and reset sampling switches
   * - AZ
     - 1.2 V logic
     - auto-zero
   * - XFER
     - 1.2 V logic
     - crowbar between the column-side plates (charge transfer)
   * - CM1, CM2
     - 1.2 V logic
     - CMFB refresh phases
   * - G1
     - 1.2 V logic
     - high for x1, low for x4
   * - VDDH, VDDL, VSS
     - supply
     - 3.3 V analog, 1.2 V logic (level-shifter inputs), ground

.. list-table:: Row sequencer (``rtl/cds_sequencer.sv``), 1.2 V, 10 MHz
   :header-rows: 1
   :widths: 16 8 50

   * - Port
     - Dir
     - Function
   * - clk, rst_n
     - in
     - clock and asynchronous active-low reset, held low at least 2.4 us after the supplies are up
   * - gain_x4, conventional, hold[7:0]
     - in
     - gain, sample order and hold length in clocks, taken at each row start
   * - rs, prst
     - out
     - row select and pixel reset, for the sensor's row drivers
   * - s_sig, s_rst, az, xfer, cm1, cm2, g1
     - out
     - column controls, to SSIG, SRST, AZ, XFER, CM1, CM2 and G1
   * - valid
     - out
     - high during the hold of every row from the third row after reset

Row timing
----------

A row is 78 clocks and the hold (82 clocks by default, 16 us in all).
Clocks are counted from row start.

.. list-table::
   :header-rows: 1
   :widths: 12 40 40

   * - Clocks
     - Parasitic-insensitive order
     - Conventional order
   * - 0
     - xfer low, rs high
     - same
   * - 1 to 4
     - az high, column settles to the signal level
     - same
   * - 5 to 19
     - s_sig and s_rst high
     - s_sig high
   * - 20
     - s_sig low, Csig holds the signal level
     - s_sig low
   * - 21 to 30
     - prst high, column rises to the reset level, Crst follows
     - prst high
   * - 31 to 45
     - prst low, s_rst still high
     - s_rst high
   * - 46
     - s_rst low, Crst holds the reset level
     - same
   * - 47
     - az low
     - same
   * - 48 to 77
     - xfer high, charge moves onto Cf
     - same
   * - 78 to end
     - hold, valid high, rs low, xfer stays high
     - same

.. image:: timing.png

The diagram is plotted by ``doc/timing.py`` from an Icarus run of the
sequencer (``benches/sequencer_trace.sv``), the first row with valid high
after reset, at the default hold. The shaded window is where the converter
takes the held output.

cm1 is high in clocks 1 to 3 and cm2 in clocks 5 to 7. While rst_n is
low, and through the two rows after it in which valid is low, cm1 and cm2
are both high, which presets the CMFB capacitors. The crowbar opens on the
clock edge that starts the next row, where valid falls, so a converter
must take the held output before valid falls.

The row cannot be shorter than its 78 clocks plus the converter's hold,
7.8 us plus the hold at 10 MHz (9.8 us with the 20-clock hold of the fpn
bench, 16 us by default). The crowbar has clocks 48 to 77, 3.0 us, to
settle, against 1.45 us at the worst corner (ss_hot, x4 full scale), and
the output is not read until valid rises at clock 78. The row sequence
itself is fixed in the sequencer, so only the hold can be shortened.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDH
     - 3.15
     - 3.3
     - 3.45
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock
     -
     - 10
     -
     - MHz
   * - Pixel reset level
     -
     - 2.6
     -
     - V
   * - Pixel swing at x1 / x4
     - 0
     -
     - 0.6 / 0.25
     - V
   * - Load on OUTP and OUTN (converter input)
     -
     - 200
     -
     - fF

Absolute maximum ratings
------------------------

These are the limits that the kit's process specification gives for the
devices of the column. In an overexposed row the pixel node clamps down to
0.82 V below VSS, so the follower's gate-to-drain voltage reaches VDDH
plus 0.82 V (4.27 V at 3.45 V), above the 3.3 V rating. That depth is the
lowest pixel node of the overexposure bench at ss_cold and ff_cold
(schematic pixel with the bench photodiode's ideal-diode clamp, extracted
core), in the run of ``.ci/run`` on a fresh clone of commit 8085db8.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - From
   * - Gate-source voltage of every thick-oxide device (VDDH, every
       switch gate)
     - 3.3 V at 27 C
     - sg13_hv_nmos and sg13_hv_pmos, VGS maximum
   * - Drain-source breakdown of the thick-oxide devices
     - 5.3 V (least)
     - BVDSS, NMOS at 0.45 um and PMOS at 0.4 um
   * - Well and junction breakdown
     - 12 V
     - BVNPW, BVPNW (hv)
   * - MIM capacitor breakdown
     - 15 V (least)
     - BVMIM
   * - Gate-source voltage of the 1.2 V cells (sequencer, buffers on
       VDDL)
     - 1.65 V at 125 C
     - thin-oxide devices, VGS maximum
   * - Temperature of the models
     - -40 to 125 C
     - range over which the kit's parameters are extracted

Note that the specification's supply range reaches 3.45 V, 0.15 V above
the kit's stated VGS maximum for its thick-oxide devices. The kit gives no
lifetime figure at 3.45 V, and we have none of our own. Every analog pin
(COL, OUTP, OUTN, VCM, IREF) must stay between VSS and VDDH, since the
switches' junctions forward-bias outside that range.

Electrical characteristics
--------------------------

Min and max are over the four corners (or the seeds, where the condition
names them), typ is tt.

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 7 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Gain, x1
     - from the pixel node, Cp term included
     - 0.991
     - 1.002
     - 1.010
     -
     - extracted
   * - Gain, x4
     - from the pixel node, Cp term included
     - 3.961
     - 4.010
     - 4.043
     -
     - extracted
   * - Follower slope A_sf
     - PD to COL, gain bench rows
     - 0.832
     - 0.844
     - 0.853
     -
     - extracted
   * - Integral nonlinearity, x1
     - 0 to 0.6 V at the pixel node, 8 rows
     -
     - 0.077
     - 0.127
     - %FS
     - extracted
   * - Readout error
     - 3 rows at x1 and x4, against nominal gain
     -
     - 0.216
     - 1.289
     - %FS
     - extracted
   * - Settling, x4
     - full-scale step to within 1 mV
     - 0.95
     - 1.16
     - 1.45
     - us
     - extracted
   * - Held output movement
     - peak to peak while valid is high
     -
     - 0.047
     - 0.052
     - mV
     - extracted
   * - Read noise, x4
     - 85 C, .noise estimate, pixel reset kT/C excluded
     - 336.9
     - 348.9
     - 363.7
     - uV
     - extracted
   * - Dark FPN, x1
     - 8 seeds at tt
     - 0.38
     -
     - 6.8
     - uV
     - extracted
   * - Dark FPN, x1
     - 4 seeds at each of ss_hot, ss_cold, ff_cold
     - 1.53
     -
     - 11.6
     - uV
     - extracted
   * - Column offset spread
     - sigma of the 8 seeds at tt
     -
     - 79
     -
     - uV
     - extracted
   * - Power
     - 3.3 V, 27 C, every supply, averaged over a row
     -
     - 29.3
     -
     - uW
     - extracted
   * - Phase margin, differential loop
     - auto-zero, x1 and x4, worst
     - 84.2
     - 84.6
     -
     - deg
     - extracted
   * - Phase margin, common-mode loop
     - auto-zero, x1 and x4, worst
     - 84.0
     - 84.4
     -
     - deg
     - extracted
   * - Amplifier DC gain A0
     - auto-zero loop at 1 Hz
     - 80.0
     - 80.7
     - 81.1
     - dB
     - extracted
   * - Rows to valid output after power-up
     - rst_n released 2.4 us after the supplies
     -
     - 2
     - 2
     - rows
     - extracted
   * - Level shifter delay
     - worst edge, 20 fF on each output
     - 1.01
     - 1.72
     - 2.75
     - ns
     - schematic
   * - Residual of the previous row
     - share of a full-scale step, x1 and x4, two slices that differ only in the previous row
     -
     - 0.00001
     - 0.000091
     - %
     - model
   * - Model x4 gain against transistors
     - two x4 rows on transistors, every plate coupling in the model
     - 0.0006
     - 0.0085
     - 0.057
     - %
     - model
   * - Settling, x4, model
     - read on the model's held waveform, full-scale x4 step
     - 0.98
     - 1.17
     - 1.40
     - us
     - model

The model's read noise adds the .noise estimate at 85 C to each read and
recovers it, so it is not a figure of its own; the read noise above is
the .noise estimate.

Parasitic-insensitive and conventional order
--------------------------------------------

Both orders run on the same extracted netlist, whose coupling between the
column-side plates is 1.084 fF. On transistors the fpn bench
reads five dark rows and a bright row followed by a dark one, in each
order, at 8 seeds at tt. The model reads dark frames of 32 columns by 16
rows with its follower offsets drawn from fixed seeds, at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Parasitic-insensitive
     - Conventional
     - Source
   * - Dark FPN at x1, 8 seeds at tt
     - 0.38 to 6.8 uV
     - 19.8 to 84.1 uV
     - extracted
   * - Bright-to-dark leak, 8 seeds at tt
     - -0.0028 to 0.0021 %
     - -0.112 to -0.090 %
     - extracted
   * - Dark FPN at x1, over the corners
     - 0.63 to 2.73 uV
     - 29.4 to 34.6 uV
     - model
   * - Residual of a full-scale row, over the corners
     - 0.000009 to 0.000091 %
     - 0.095 to 0.115 %
     - model

The model's FPN ratio is 11.0 to 54.5 over the corners, and the
transistors' ratio over the 8 seeds at tt (RMS of each order, ``make
fpn-seeds``) is 11.7 (46.9 against 4.0 uV), with 2.9 at the least for one
seed (seed 8, 19.8 against 6.8 uV). The conventional leak is close to
Cp/(2 Cs) = 0.108 % of the step. In our order the model's dark FPN comes
from the switch charge and each plate's jump against the column level
times the followers' offsets. On the core of commit 0b25845 the
transistor figure in our order was shown to be the circuit's: one seed
gave 4.41 and 4.40 uV at reltol 1e-5 and 1e-6 (design notes); that
comparison was not run again on this design.

Pixel node and conversion gain
------------------------------

The bench pixel's node is a 2.5 um cap_cmim (about 10 fF), the reset
PMOS's drain and the follower's gate. Every figure is at a pixel reset
level of 2.6 V. A reset to VDDH fails the x4 gain at ss_hot, because the
row select runs out of headroom. The power bench reads a row whose
pixel collected 1.44 fC against a dark row, and the difference of their
reset-to-signal steps gives the node's capacitance with the row selected.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Pixel node capacitance
     - 10.65 fF
     - schematic pixel, tt
   * - Conversion gain at the pixel node
     - 15.05 uV per electron
     - schematic pixel, tt
   * - Full well at x1 (0.6 V swing)
     - 39,900 electrons
     - from the conversion gain
   * - Full scale at x4 (0.25 V swing)
     - 16,600 electrons
     - from the conversion gain
   * - Read noise at x4, 85 C (.noise estimate)
     - 24.2 electrons (363.7 uV)
     - extracted core, worst corner
   * - Dark FPN at x1
     - 0.45 electrons (6.8 uV)
     - extracted core, worst seed at tt

The conversion gain is read at tt only, so the electron figures at other
corners carry the MIM's corner spread of about 10 % on top.

Supply rejection
----------------

A 10 mV step with 10 ns edges, through 0.5 ohm, is placed between the
signal and reset samples of a dark row, on the column's VDDH, on its VSS
(ground bounce) and on the pixels' own supply, each at x4 and at x1. Each
stepped row is read against the settled dark rows of the same gain around
it, and the held output's change is referred to the pixel node at the
nominal gain. A supply disturbance is common to every column of a sensor,
so what passes shows as row banding. Parasitic-insensitive order.

.. list-table::
   :header-rows: 1

   * - Supply stepped
     - x4 (dB)
     - x1 (dB)
     - Summing nodes in auto-zero
     - Source
   * - column VDDH
     - 46.1 to 48.1
     - 46.4 to 48.2
     - -13.3 to -16.0 mV/V
     - extracted core
   * - column VSS
     - -1.55 to -1.58
     - -1.57 to -1.60
     - +1019 to +1022 mV/V
     - extracted core
   * - pixels' supply
     - 24.1 to 24.6
     - 20.4 to 20.9
     - under 0.01 mV/V
     - extracted core

The column's VSS is not rejected: the CMFB's sinks refer the auto-zero
level to the column's VSS, while Crst's plate follows the column, which
the pixel holds to its own ground. The column's VSS and the pixel array's
ground must therefore be one net, with no step between them within a row.
Most of the pixels' supply figure happens at the pixel node itself
(370 uV of 605 uV at x4, tt), which is the pixel's own
rejection. The same deck in the conventional order, run once by hand at
tt, was refused by the measure: two of its reference rows differ by
10.2 uV at the pixel against the 10 uV it accepts, because that order
carries part of the previous row's level into the next. So this page gives
no conventional-order figure for supply rejection.

Overexposed rows
----------------

A pixel exposed until its junction clamps (the pixel node at -0.37 to
-0.61 V at its signal sample, the column at 0 V) is read between dark
rows at x1 and x4 in both orders. The figure is the change of the dark
row just after it, at the pixel node, as a share of that gain's full
scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ours, x1
     - Ours, x4
     - Conventional, x1
     - Conventional, x4
     - Source
   * - tt
     - 0.0045 %
     - 0.0135 %
     - 0.308 %
     - 0.491 %
     - extracted core
   * - ss_hot
     - 0.0089 %
     - 0.0362 %
     - 0.276 %
     - 0.442 %
     - extracted core
   * - ss_cold
     - 0.0029 %
     - 0.0092 %
     - 0.274 %
     - 0.411 %
     - extracted core
   * - ff_cold
     - 0.0022 %
     - 0.0007 %
     - 0.335 %
     - 0.534 %
     - extracted core

Every mark reads lower than the dark rows before it. The x4 output of the
overexposed row sits at the rail (2.95 to 3.40 V
differential). What is left in our order comes from the amplifier's return
from the rail at the next row's auto-zero (design notes, overexposed rows).

Ranges
------

.. list-table::
   :header-rows: 1

   * - Node
     - Range
     - Run
     - Source
   * - Held differential output
     - 0.594 to 0.607 V at x1 and 0.994 to 1.015 V at x4 for full-scale pixel steps of 0.6 and 0.25 V
     - readout bench, four corners
     - extracted core
   * - OUTP and OUTN
     - VCM plus or minus half the differential output
     - readout bench
     - extracted core
   * - Output common mode
     - VCM, 1.65 V; no other VCM was run
     - every bench
     - extracted core
   * - COL over the x1 swing
     - 0.974 V (ss_hot) to 1.614 V (ff_cold)
     - linearity bench, four corners
     - extracted core
   * - IREF
     - 0.5 uA nominal; 0.25 to 1 uA run, readout error 1.54, 0.38, 0.22, 0.04 and 0.27 %FS at 0.25, 0.35, 0.5, 0.7 and 1 uA
     - ``make iref-range``, tt
     - extracted core

The IREF figures come from ``make iref-range`` on the readout deck of that
CI run at tt, with only the reference current changed. Every current from
0.25 to 1 uA keeps the readout within the 2 %FS that the specification
allows at tt. No other row and no other corner were run at another
current, and the bias and amplifier currents, and so the power, scale with
IREF.

Column-to-column crosstalk
--------------------------

Three columns, each with its bias, column load, level shifters, pixels and
converter load, run around three drawn cores abutted at the 20 um pitch
(``core_array``, extracted). The figure is the share of a neighbour's
full-scale step that a column reads, pixel-referred, the worse of the
middle column while both neighbours step and a neighbour while the middle
steps.

.. list-table::
   :header-rows: 1

   * - Order
     - x1
     - x4
     - Corners
     - Source
   * - Parasitic-insensitive
     - 0.013 to 0.023 %
     - 0.017 to 0.034 %
     - tt, ss_hot, ss_cold, ff_cold
     - extracted
   * - Conventional
     - 0.015 %
     - 0.016 %
     - tt
     - extracted

These figures are from the core configuration's run in the same CI run
(``signoff run signoff/core.toml``).

Power by block
--------------

At 3.3 V and 27 C from the power bench, averaged over row 2 (x4, a
pixel with 1.44 fC) and row 3 (x1, dark). Each block draws VDDH from a
source of its own in that bench. The pixel's and the column load's shares
split the pixels' supply at the column line: the load's is the current
times the column's voltage, and the follower and row select take the
rest. The CMFB draws no static current, and the charge that its switches
move comes from the amplifier's outputs and the level shifters, so it is
counted there.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - x4 (uW)
     - x1 (uW)
   * - amplifier and CMFB (the core)
     - VDDH
     - 9.66
     - 9.66
   * - bias mirror and its 0.5 uA reference
     - VDDH
     - 14.03
     - 14.03
   * - level shifters
     - VDDH and VDDL
     - 0.42
     - 0.39
   * - column load
     - pixels' supply
     - 2.27
     - 2.33
   * - pixel follower and row select
     - pixels' supply
     - 2.89
     - 2.86
   * - total
     -
     - 29.26
     - 29.26

The sequencer's own supply serves the whole sensor and is not counted. The
bias now takes about half of the column's power, because its VBP branch
carries three units so that VBP recovers from an overexposed row (design
notes, overexposed rows).

Area
----

The drawn core is 20 um wide and 226.6 um tall (4533 um2), within the
20 um column pitch, and three abutted cores pass the kit's DRC and LVS.
The bias generator, column load, level shifters and pixel are not drawn.

.. image:: core.png
   :width: 120px

Curves
------

The plots below are made by ``doc/plots.py`` from the outputs of the same
sign-off run (``make plots``), and each says so in its footnote.

.. image:: transfer.png
.. image:: inl.png
.. image:: settling.png
.. image:: noise.png
.. image:: fpn.png

What was not run
----------------

- Read noise comes from .noise in four static states. ngspice has no
  periodic noise analysis, so it is an estimate, and no transient with
  seeded noise sources was run.
- Mismatch runs at tt with 8 seeds and at the three extreme corners with 4
  seeds. The crossings of the specification's ranges (slow and cold at high
  supply, fast and hot at low supply, passives against transistors) ran
  only the short block benches, by hand (design notes).
- The fpn bench was compared at reltol 1e-5 and 1e-6 on one seed only,
  by hand (``make fpn-reltol``).
- The supply-rejection bench steps each supply once up and once down,
  with 10 ns edges, at one instant of the row (clock 32). No sine ripple,
  no other instant and no other step size were run, and the conventional
  order gave no figure (see supply rejection).
- The overexposure bench runs one overexposed row at a time, with its
  pixel clamped. Several overexposed rows in a row were not run.
- The conventional order ran on transistors in the fpn and crosstalk
  benches at tt and in the overexposure bench at every corner. The model
  runs it at every corner.
- The conversion gain, the power by block and the IREF range were read at
  tt only.
- Nothing of the converter behind the slice was simulated beyond its
  200 fF input load.
- No VCM other than 1.65 V was run.
- Only the core is drawn. The bias generator, the column load, the level
  shifters and the pixel are simulated from their schematics, with
  estimated wire loads.
- The kit's DRC, as the sign-off runs it, does not report M5.e (0.24 um
  of Metal5 space beside a line wider than 0.39 um) between two abutted
  cores. That rule was checked across the abutment only by a KLayout
  space check run by hand on the GDS of commit 09e081d, which found no
  such space; no committed check guards it.
