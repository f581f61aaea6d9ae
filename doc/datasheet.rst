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
of commit @COMMIT@ (``signoff run signoff/column.toml``), unless a section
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

@ELECTRICAL@
