power: one row of the column from every supply at 3.3 V and 27 C
.include ../circuits/tgate.spice
.include ../circuits/pixel.spice
.include ../circuits/col_load.spice
.include ../circuits/cds_pair.spice
.include ../circuits/ota.spice
.include ../circuits/cmfb.spice
.include ../circuits/feedback.spice
.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/level_shifter.spice
.include ../circuits/column.spice
.include models/photodiode.spice
.include models/pixel_slot.spice
.include models/sequencer.spice

.param vdd=3.3 vddl=1.2 vreset=2.6 tclk=100n hold=82
.param trow={(78+hold)*tclk} trst=3.15u

* SUPPLIES AND REFERENCES
* The column's blocks each draw VDDH from a source of their own, so that the power is read by
* block. The reference current is counted with the bias.
vddh_core vddh_core 0 {vdd}
vddh_bias vddh_bias 0 {vdd}
vddh_shift vddh_shift 0 {vdd}
* the pixels' own 3.3 V source, so the follower and column-load branch is read apart
vddpix vddpix 0 {vdd}
vddl vddl 0 {vddl}
* the sequencer serves the whole sensor, so it has a supply of its own
vddl_seq vddl_seq 0 {vddl}
vcm vcm_source 0 1.65
rcm vcm_source vcm 1k

* CLOCK AND CONTROLS
vclk clk 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
* held 2.4 us past the supply ramp, longer than the bias start-up, so the CMFB preset sees
* settled bias lines; released between clock edges, so the first row starts at 3.15 us
vrstn rst_n 0 pwl(0 0 2.9u 0 2.902u {vddl})
vfrst frst 0 pwl(0 {vddl} 0.8u {vddl} 0.802u 0)
vconv conv 0 0
* gain and order of a row are set half a row ahead, because the sequencer takes them at row start
vgain gain_x4 0 pwl(0 0 {trst+0.5*trow} {0*vddl} {trst+0.5*trow+2n} {1*vddl} {trst+2.5*trow} {1*vddl} {trst+2.5*trow+2n} {0*vddl})

xseq clk rst_n gain_x4 conv rs prst srst ssig az xfer cm1 cm2 g1 valid vddl_seq 0 cds_seq

* COLUMN
* the readout rig's column, with the blocks of column_drive on their own supplies
iref vddh_bias iref 0.5u
xcore col outp outn vcm vbn vbnc vbp vbpc vbcm srst_h srst_hb ssig_h ssig_hb xfer_h xfer_hb
+ az_h az_hb g1_h g1_hb cm1_h cm1_hb cm2_h cm2_hb vddh_core 0 core
xbiasing col iref vbn vbnc vbp vbpc vbcm vddh_bias 0 column_bias
xshifting srst ssig az xfer cm1 cm2 g1 srst_h srst_hb ssig_h ssig_hb xfer_h xfer_hb az_h az_hb
+ g1_h g1_hb cm1_h cm1_hb cm2_h cm2_hb vddl vddh_shift 0 column_shift
xwire_col col 0 cparasitic c=1p
xwire_vbn vbn 0 cparasitic c=20f
xwire_vbp vbp 0 cparasitic c=20f
xwire_outp outp 0 cparasitic c=20f
xwire_outn outn 0 cparasitic c=20f
* converter input, as in the rig
xloadp outp 0 cap_cmim w=11.4u l=11.4u
xloadn outn 0 cap_cmim w=11.4u l=11.4u

* PIXELS
xs0 col rs prst frst vddl vddpix 0 pixel_slot row=0 signal=0
xs1 col rs prst frst vddl vddpix 0 pixel_slot row=1 signal=0
xs2 col rs prst frst vddl vddpix 0 pixel_slot row=2 signal=0.12
xs3 col rs prst frst vddl vddpix 0 pixel_slot row=3 signal=0

.tran 5n {trst+4*trow+tclk/2} 0 20n uic
.control
save v(outp) v(outn) v(ssig) v(srst) v(valid) v(col) i(vddh_core) i(vddh_bias) i(vddh_shift) i(vddpix) i(vddl) v(xs0.pd) v(xs1.pd) v(xs2.pd) v(xs3.pd)
run
let vdiff = v(outp) - v(outn)
let ssig = v(ssig)
let srst = v(srst)
let valid = v(valid)
let col = v(col)
let i_core = i(vddh_core)
let i_bias = i(vddh_bias)
let i_shift = i(vddh_shift)
let i_vddpix = i(vddpix)
let i_vddl = i(vddl)
let pd0 = v(xs0.pd)
let pd1 = v(xs1.pd)
let pd2 = v(xs2.pd)
let pd3 = v(xs3.pd)
set wr_singlescale
set wr_vecnames
wrdata power.txt vdiff ssig srst valid col i_core i_bias i_shift i_vddpix i_vddl pd0 pd1 pd2 pd3

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
let cpu_s_per_row = cpu_s / 4
print cpu_s cpu_s_per_row
.endc
.end
