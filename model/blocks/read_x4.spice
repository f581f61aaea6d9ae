read_x4: two judged x4 rows of the whole column, for the model's gain, settling and column return
.include ../../circuits/column.spice
.include ../../benches/models/photodiode.spice
.include ../../benches/models/pixel_slot.spice
.include ../../benches/models/sequencer.spice
.include ../../benches/models/rig.spice

.param vreset=2.6 tclk=100n hold=20
.param trow={(78+hold)*tclk} trst=3.15u

* SUPPLIES AND REFERENCES
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
* the sequencer serves the whole sensor, so it has a supply of its own
vddl_seq vddl_seq 0 {vddl}
vcm vcm_source 0 1.65
rcm vcm_source vcm 1k

* CLOCK AND CONTROLS
* every row at x4, as in the gain bench otherwise
vclk clk 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
vrstn rst_n 0 pwl(0 0 2.9u 0 2.902u {vddl})
vfrst frst 0 pwl(0 {vddl} 0.8u {vddl} 0.802u 0)
vconv conv 0 0
vgain gain_x4 0 {vddl}

xseq clk rst_n gain_x4 conv rs prst srst ssig az xfer cm1 cm2 g1 valid vddl_seq 0 cds_seq_short
xrig col outp outn srst ssig az xfer cm1 cm2 g1 vcm vddl vddh 0 readout_rig

* PIXELS
* Rows 0 and 1 start the column, rows 2 and 3 are the steps of the model's gain frame. Row 2's
* pixel has collected its charge since the frame reset, so the column sits below the plates'
* dark crowbar level from row start and is pulled up when the plates reconnect at clock 5,
* which leaves the load to bring it back. Row 3 is the full-scale step of the settling figure.
xs0 col rs prst frst vddl vddh 0 pixel_slot row=0 signal=0
xs1 col rs prst frst vddl vddh 0 pixel_slot row=1 signal=0
xs2 col rs prst frst vddl vddh 0 pixel_slot row=2 signal=0.06
xs3 col rs prst frst vddl vddh 0 pixel_slot row=3 step=0.25

.tran 5n {trst+4*trow+tclk/2} 0 20n uic
.control
save v(outp) v(outn) v(ssig) v(srst) v(valid) v(xfer) v(col) v(xrig.xcol.xcore.xcds.crst_col)
save v(xs0.pd) v(xs1.pd) v(xs2.pd) v(xs3.pd)
run
let vdiff = v(outp) - v(outn)
let ssig = v(ssig)
let srst = v(srst)
let valid = v(valid)
let xfer = v(xfer)
let plate = v(xrig.xcol.xcore.xcds.crst_col)
let col = v(col)
let pd0 = v(xs0.pd)
let pd1 = v(xs1.pd)
let pd2 = v(xs2.pd)
let pd3 = v(xs3.pd)
set wr_singlescale
set wr_vecnames
wrdata read_x4.txt vdiff ssig srst valid xfer col plate pd0 pd1 pd2 pd3

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
print cpu_s
.endc
.end
