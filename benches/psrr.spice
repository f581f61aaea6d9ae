psrr: 10 mV supply steps between the two samples of dark rows, x4 and x1 in turn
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
.param vstep=10m tedge=10n rsupply=0.5
* each step lands in clock 32 of its row, after prst has let go and well before s_rst opens
.param tdelay={32*tclk+30n}

* SUPPLY STEPS
* Rows alternate x4 and x1. Each supply steps up in an x4 row and back down in the x1 row that
* follows, and the next two rows are its settled references. Rows 0 and 1 start the column.
.param tvddh_up={trst+4*trow+tdelay} tvddh_down={trst+5*trow+tdelay}
.param tvss_up={trst+8*trow+tdelay} tvss_down={trst+9*trow+tdelay}
.param tpix_up={trst+12*trow+tdelay} tpix_down={trst+13*trow+tdelay}

* SUPPLIES AND REFERENCES
* The column's VDDH and VSS each come through 0.5 ohm of supply wiring. Pixels, sequencer,
* reference and converter load stay on the bench ground.
vddh_source vddh_source 0 pwl(0 {vdd} {tvddh_up} {vdd} {tvddh_up+tedge} {vdd+vstep}
+ {tvddh_down} {vdd+vstep} {tvddh_down+tedge} {vdd})
rddh vddh_source vddh {rsupply}
vss_source vss_source 0 pwl(0 0 {tvss_up} 0 {tvss_up+tedge} {vstep} {tvss_down} {vstep} {tvss_down+tedge} 0)
rss vss_source vss {rsupply}
* the pixels' own supply, as the array's
vddpix_source vddpix_source 0 pwl(0 {vdd} {tpix_up} {vdd} {tpix_up+tedge} {vdd+vstep}
+ {tpix_down} {vdd+vstep} {tpix_down+tedge} {vdd})
rddpix vddpix_source vddpix {rsupply}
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
vconv conv 0 0
* x4 in even rows and x1 in odd ones, set half a row ahead because the sequencer takes the gain at row start
vgain gain_x4 0 pulse({vddl} 0 {trst+0.5*trow} 2n 2n {trow-2n} {2*trow})

xseq clk rst_n gain_x4 conv rs prst srst ssig az xfer cm1 cm2 g1 valid vddl_seq 0 cds_seq_short
xrig col outp outn srst ssig az xfer cm1 cm2 g1 vcm vddl vddh vss readout_rig

* PIXELS
xs0 col rs prst frst vddl vddpix 0 pixel_slot row=0 signal=0
xs1 col rs prst frst vddl vddpix 0 pixel_slot row=1 signal=0
xs2 col rs prst frst vddl vddpix 0 pixel_slot row=2 signal=0
xs3 col rs prst frst vddl vddpix 0 pixel_slot row=3 signal=0
xs4 col rs prst frst vddl vddpix 0 pixel_slot row=4 signal=0
xs5 col rs prst frst vddl vddpix 0 pixel_slot row=5 signal=0
xs6 col rs prst frst vddl vddpix 0 pixel_slot row=6 signal=0
xs7 col rs prst frst vddl vddpix 0 pixel_slot row=7 signal=0
xs8 col rs prst frst vddl vddpix 0 pixel_slot row=8 signal=0
xs9 col rs prst frst vddl vddpix 0 pixel_slot row=9 signal=0
xs10 col rs prst frst vddl vddpix 0 pixel_slot row=10 signal=0
xs11 col rs prst frst vddl vddpix 0 pixel_slot row=11 signal=0
xs12 col rs prst frst vddl vddpix 0 pixel_slot row=12 signal=0
xs13 col rs prst frst vddl vddpix 0 pixel_slot row=13 signal=0
xs14 col rs prst frst vddl vddpix 0 pixel_slot row=14 signal=0
xs15 col rs prst frst vddl vddpix 0 pixel_slot row=15 signal=0

* PROBES
bsumcm sumcm 0 v=0.5*(v(xrig.xcol.xcore.inp)+v(xrig.xcol.xcore.inn))

.tran 5n {trst+16*trow+tclk/2} 0 20n uic
.control
save v(outp) v(outn) v(ssig) v(srst) v(valid) v(sumcm) v(vddh) v(vss) v(vddpix) v(xs0.pd) v(xs1.pd) v(xs2.pd) v(xs3.pd) v(xs4.pd) v(xs5.pd) v(xs6.pd) v(xs7.pd) v(xs8.pd) v(xs9.pd) v(xs10.pd) v(xs11.pd) v(xs12.pd) v(xs13.pd) v(xs14.pd) v(xs15.pd)
run
let vdiff = v(outp) - v(outn)
let ssig = v(ssig)
let srst = v(srst)
let valid = v(valid)
let sumcm = v(sumcm)
let vddh = v(vddh)
let vss = v(vss)
let vddpix = v(vddpix)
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
set wr_singlescale
set wr_vecnames
wrdata psrr.txt vdiff ssig srst valid sumcm vddh vss vddpix pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
let cpu_s_per_row = cpu_s / 16
print cpu_s cpu_s_per_row
.endc
.end
