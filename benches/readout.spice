readout: five rows of the whole column, x1 and x4, parasitic-insensitive order
.include ../circuits/tgate.spice
.include ../circuits/pixel.spice
.include ../circuits/col_load.spice
.include ../circuits/cds_pair.spice
.include ../circuits/ota.spice
.include ../circuits/cmfb.spice
.include ../circuits/feedback.spice
.include ../circuits/bias.spice
.include ../circuits/level_shifter.spice
.include ../circuits/column.spice
.include models/photodiode.spice
.include models/pixel_slot.spice
.include models/sequencer.spice
.include models/rig.spice

.param vdd=3.3 vddl=1.2 vreset=2.6 tclk=100n hold=82
.param trow={(78+hold)*tclk} trst=1.05u

* SUPPLIES AND REFERENCES
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vcm vcm_source 0 1.65
* the common-mode reference reaches the column through its distribution wire
rcm vcm_source vcm 1k

* CLOCK AND CONTROLS
* 10 MHz, 2 ns edges, rising edges at 50 ns + k * 100 ns
vclk clk 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
vrstn rst_n 0 pwl(0 0 0.95u 0 0.952u {vddl})
vfrst frst 0 pwl(0 {vddl} 0.8u {vddl} 0.802u 0)
vconv conv 0 0
* gain of row k is set half a row ahead, since the sequencer samples it at row start
vgain gain_x4 0 pwl(0 0 {trst+0.5*trow} 0 {trst+0.5*trow+2n} {vddl} {trst+1.5*trow} {vddl} {trst+1.5*trow+2n} 0
+ {trst+2.5*trow} 0 {trst+2.5*trow+2n} {vddl} {trst+3.5*trow} {vddl} {trst+3.5*trow+2n} 0)

xrig col outp outn rs prst ssig srst xfer az valid gain_x4 conv rst_n clk vcm vddl vddh 0 readout_rig

* PIXELS
* rows 0 and 1 are the start-up rows, valid stays low there
xs0 col rs prst frst vddl vddh 0 pixel_slot row=0 signal=0
xs1 col rs prst frst vddl vddh 0 pixel_slot row=1 signal=0
xs2 col rs prst frst vddl vddh 0 pixel_slot row=2 signal=0.55
xs3 col rs prst frst vddl vddh 0 pixel_slot row=3 signal=0.22
xs4 col rs prst frst vddl vddh 0 pixel_slot row=4 signal=0.1

.tran 5n {trst+5*trow}
.control
save v(outp) v(outn) v(ssig) v(srst) v(valid) v(col) v(xs2.pd) v(xs3.pd) v(xs4.pd)
run
rusage totcputime
let vdiff = v(outp) - v(outn)
let ssig = v(ssig)
let srst = v(srst)
let valid = v(valid)
let col = v(col)
let pd0 = v(xs2.pd)
let pd1 = v(xs3.pd)
let pd2 = v(xs4.pd)
set wr_singlescale
set wr_vecnames
wrdata readout.txt vdiff ssig srst valid col pd0 pd1 pd2
.endc
.end
