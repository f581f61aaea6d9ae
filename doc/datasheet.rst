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
of commit 0b25845 (``signoff run signoff/column.toml``), unless a section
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

cm1 is high in clocks 1 to 3 and cm2 in clocks 5 to 7. While rst_n is
low, and through the two rows after it in which valid is low, cm1 and cm2
are both high, which presets the CMFB capacitors. The crowbar opens on the
clock edge that starts the next row, where valid falls, so a converter
must take the held output before valid falls.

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
     - 0.075
     - 0.123
     - %FS
     - extracted
   * - Readout error
     - 3 rows at x1 and x4, against nominal gain
     -
     - 0.212
     - 1.276
     - %FS
     - extracted
   * - Settling, x4
     - full-scale step to within 1 mV
     - 0.93
     - 1.15
     - 1.44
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
     - 338
     - 350
     - 365
     - uV
     - extracted
   * - Dark FPN, x1
     - 8 seeds at tt
     - 1.6
     -
     - 6.5
     - uV
     - extracted
   * - Dark FPN, x1
     - 4 seeds at each of ss_hot, ss_cold, ff_cold
     - 1.8
     -
     - 13.8
     - uV
     - extracted
   * - Column offset spread
     - sigma of the 8 seeds at tt
     -
     - 76
     -
     - uV
     - extracted
   * - Power
     - 3.3 V, 27 C, every supply, averaged over a row
     -
     - 27.7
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
     - 83.9
     - 84.3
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
     - share of a full-scale step, x1 and x4
     -
     - 0.00063
     - 0.0011
     - %
     - model
   * - Model x4 gain against transistors
     - two x4 rows on transistors
     - 0.054
     - 0.076
     - 0.087
     - %
     - model
   * - Settling, x4, model
     - slew and time constant from block runs
     - 0.89
     - 1.08
     - 1.33
     - us
     - model
   * - Read noise, x4, model
     - .noise terms at the corner's own temperature
     - 273
     - 311
     - 339
     - uV
     - model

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
     - 1.6 to 6.5 uV
     - 18.2 to 54.6 uV
     - extracted
   * - Bright-to-dark leak, 8 seeds at tt
     - -0.0023 to 0.0006 %
     - -0.124 to -0.075 %
     - extracted
   * - Dark FPN at x1, over the corners
     - 0.45 to 2.70 uV
     - 30.1 to 35.7 uV
     - model
   * - Residual of a full-scale row, over the corners
     - 0.00036 to 0.0011 %
     - 0.099 to 0.120 %
     - model

The model's FPN ratio is 11.4 to 78.9 over the corners, and the
transistors' ratio over the 8 seeds at tt (RMS of each order, ``make
fpn-seeds``) is 10.0, with 5.3 at the least for one seed. The conventional
leak is close to Cp/(2 Cs) = 0.108 % of the step. In our order the model's
dark FPN comes from the switch charge against the column level (-264 to
-41 uV/V over the corners) times the followers' offsets (sigma 8.5 to
8.8 mV). The transistor figure in our order is the circuit's: one seed
gave 4.41 and 4.40 uV at reltol 1e-5 and 1e-6 (design notes).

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
     - 0.013 to 0.024 %
     - 0.018 to 0.034 %
     - tt, ss_hot, ss_cold, ff_cold
     - extracted
   * - Conventional
     - 0.016 %
     - 0.015 %
     - tt
     - extracted

These figures are from the core configuration's run in the same CI run
(``signoff run signoff/core.toml``).

Power by branch
---------------

At 3.3 V and 27 C, averaged over row 2 of the power bench:

.. list-table::
   :header-rows: 1

   * - Branch
     - Supply
     - Power (uW)
   * - core, bias and level shifters
     - VDDH
     - 22.49
   * - pixel follower and column load
     - VDDH, read from a source of its own
     - 5.16
   * - level-shifter inputs
     - VDDL
     - 0.0063
   * - total
     -
     - 27.65

The sequencer's own supply serves the whole sensor and is not counted.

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
- No supply-rejection bench and no overexposed row between dark rows were
  run.
- The conventional order ran at tt only on transistors (fpn and
  crosstalk benches). The model runs it at every corner.
- Nothing of the converter behind the slice was simulated beyond its
  200 fF input load.
- Only the core is drawn. The bias generator, the column load, the level
  shifters and the pixel are simulated from their schematics, with
  estimated wire loads.
