overexposure: dark rows around an overexposed row, x1 and x4, both sample orders, short hold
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
.include models/rig.spice

.param vdd=3.3 vddl=1.2 vreset=2.6 tclk=100n hold=20
.param trow={(78+hold)*tclk} trst=3.15u

* SUPPLIES AND REFERENCES
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
* the sequencer serves the whole sensor, so it has a supply of its own
vddl_seq vddl_seq 0 {vddl}
vcm vcm_source 0 1.65
rcm vcm_source vcm 1k

* CLOCK AND CONTROLS
vclk clk 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
* held 2.4 us past the supply ramp, longer than the bias start-up; released between clock
* edges, so the first row starts at 3.15 us
vrstn rst_n 0 pwl(0 0 2.9u 0 2.902u {vddl})
vfrst frst 0 pwl(0 {vddl} 0.8u {vddl} 0.802u 0)
* gain and order of a row are set half a row ahead, because the sequencer takes them at row start
vgain gain_x4 0 pwl(0 0 {trst+5.5*trow} 0 {trst+5.5*trow+2n} {vddl} {trst+13.5*trow} {vddl} {trst+13.5*trow+2n} 0)
vconv conv 0 pwl(0 0 {trst+9.5*trow} 0 {trst+9.5*trow+2n} {vddl})

xseq clk rst_n gain_x4 conv rs prst srst ssig az xfer cm1 cm2 g1 valid vddl_seq 0 cds_seq_short
xrig col outp outn srst ssig az xfer cm1 cm2 g1 vcm vddl vddh 0 readout_rig

* PIXELS
* Rows 0 and 1 start the column. Each group of four rows has two dark rows, an overexposed
* row and a dark row after it: x1 and x4 in the parasitic-insensitive order from row 2, then
* x4 and x1 in the conventional order from row 10. An overexposed pixel takes 60 fC in the
* exposure, more than twice its charge at reset, so its junction clamps PD below VSS.
* In the conventional order the second and third dark rows after an overexposed row still
* differ by up to 17 uV at the pixel (ff_cold), so the x1 group, whose wider full scale leaves
* room for that drift in its reference, comes last.
xs0 col rs prst frst vddl vddh 0 pixel_slot row=0 signal=0
xs1 col rs prst frst vddl vddh 0 pixel_slot row=1 signal=0
xs2 col rs prst frst vddl vddh 0 pixel_slot row=2 signal=0
xs3 col rs prst frst vddl vddh 0 pixel_slot row=3 signal=0
xs4 col rs prst frst vddl vddh 0 pixel_slot row=4 signal=5
xs5 col rs prst frst vddl vddh 0 pixel_slot row=5 signal=0
xs6 col rs prst frst vddl vddh 0 pixel_slot row=6 signal=0
xs7 col rs prst frst vddl vddh 0 pixel_slot row=7 signal=0
xs8 col rs prst frst vddl vddh 0 pixel_slot row=8 signal=5
xs9 col rs prst frst vddl vddh 0 pixel_slot row=9 signal=0
xs10 col rs prst frst vddl vddh 0 pixel_slot row=10 signal=0
xs11 col rs prst frst vddl vddh 0 pixel_slot row=11 signal=0
xs12 col rs prst frst vddl vddh 0 pixel_slot row=12 signal=5
xs13 col rs prst frst vddl vddh 0 pixel_slot row=13 signal=0
xs14 col rs prst frst vddl vddh 0 pixel_slot row=14 signal=0
xs15 col rs prst frst vddl vddh 0 pixel_slot row=15 signal=0
xs16 col rs prst frst vddl vddh 0 pixel_slot row=16 signal=5
xs17 col rs prst frst vddl vddh 0 pixel_slot row=17 signal=0

.tran 5n {trst+18*trow+tclk/2} 0 20n uic
.control
save v(outp) v(outn) v(ssig) v(srst) v(valid) v(col) v(xs0.pd) v(xs1.pd) v(xs2.pd) v(xs3.pd) v(xs4.pd) v(xs5.pd) v(xs6.pd) v(xs7.pd) v(xs8.pd) v(xs9.pd) v(xs10.pd) v(xs11.pd) v(xs12.pd) v(xs13.pd) v(xs14.pd) v(xs15.pd) v(xs16.pd) v(xs17.pd)
run
let vdiff = v(outp) - v(outn)
let ssig = v(ssig)
let srst = v(srst)
let valid = v(valid)
let col = v(col)
let pd0 = v(xs0.pd)
let pd1 = v(xs1.pd)
let pd2 = v(xs2.pd)
let pd3 = v(xs3.pd)
let pd4 = v(xs4.pd)
let pd5 = v(xs5.pd)
let pd6 = v(xs6.pd)
let pd7 = v(xs7.pd)
let pd8 = v(xs8.pd)
let pd9 = v(xs9.pd)
let pd10 = v(xs10.pd)
let pd11 = v(xs11.pd)
let pd12 = v(xs12.pd)
let pd13 = v(xs13.pd)
let pd14 = v(xs14.pd)
let pd15 = v(xs15.pd)
let pd16 = v(xs16.pd)
let pd17 = v(xs17.pd)
set wr_singlescale
set wr_vecnames
wrdata overexposure.txt vdiff ssig srst valid col pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
let cpu_s_per_row = cpu_s / 18
print cpu_s cpu_s_per_row
.endc
.end
