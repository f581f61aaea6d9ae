readout: five rows of the column at x1 and x4, sequencer co-simulated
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

.param vdd=3.3 vddl=1.2 vreset=2.6 tclk=100n hold=82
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
* held 2.4 us past the supply ramp, longer than the bias start-up, so the CMFB preset sees
* settled bias lines; released between clock edges, so the first row starts at 3.15 us
vrstn rst_n 0 pwl(0 0 2.9u 0 2.902u {vddl})
vfrst frst 0 pwl(0 {vddl} 0.8u {vddl} 0.802u 0)
vconv conv 0 0
* gain of a row is set half a row ahead, because the sequencer takes it at row start
vgain gain_x4 0 pwl(0 0 {trst+0.5*trow} 0 {trst+0.5*trow+2n} {vddl} {trst+1.5*trow} {vddl} {trst+1.5*trow+2n} 0
+ {trst+2.5*trow} 0 {trst+2.5*trow+2n} {vddl} {trst+3.5*trow} {vddl} {trst+3.5*trow+2n} 0)

xseq clk rst_n gain_x4 conv rs prst srst ssig az xfer cm1 cm2 g1 valid vddl_seq 0 cds_seq
xrig col outp outn srst ssig az xfer cm1 cm2 g1 vcm vddl vddh 0 readout_rig

* PIXELS
* valid stays low in rows 0 and 1
xs0 col rs prst frst vddl vddh 0 pixel_slot row=0 signal=0
xs1 col rs prst frst vddl vddh 0 pixel_slot row=1 step=0.1
xs2 col rs prst frst vddl vddh 0 pixel_slot row=2 step=0.6
xs3 col rs prst frst vddl vddh 0 pixel_slot row=3 step=0.25
xs4 col rs prst frst vddl vddh 0 pixel_slot row=4 step=0.09

.tran 5n {trst+5*trow+tclk/2} 0 20n uic
.control
save v(outp) v(outn) v(ssig) v(srst) v(valid) v(col) v(xs0.pd) v(xs1.pd) v(xs2.pd) v(xs3.pd) v(xs4.pd)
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
set wr_singlescale
set wr_vecnames
wrdata readout.txt vdiff ssig srst valid col pd0 pd1 pd2 pd3 pd4

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
let cpu_s_per_row = cpu_s / 5
print cpu_s cpu_s_per_row
.endc
.end
