crosstalk: three abutted cores, neighbours step while the middle column reads dark and the reverse, short hold
.include ../circuits/tgate.spice
.include ../circuits/pixel.spice
.include ../circuits/col_load.spice
.include ../circuits/cds_pair.spice
.include ../circuits/ota.spice
.include ../circuits/cmfb.spice
.include ../circuits/feedback.spice
.include ../circuits/core.spice
.include ../circuits/core_array.spice
.include ../circuits/bias.spice
.include ../circuits/level_shifter.spice
.include ../circuits/column.spice
.include models/photodiode.spice
.include models/pixel_slot.spice
.include models/sequencer.spice

* gain (1 or 4) and conv (1 for the conventional order) hold for the whole run
.param vdd=3.3 vddl=1.2 vreset=2.6 tclk=100n hold=20 gain=4 conv=0
.param trow={(78+hold)*tclk} trst=3.15u
.param full_scale={gain > 2 ? 0.25 : 0.6}

* SUPPLIES AND REFERENCES
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vddl_seq vddl_seq 0 {vddl}
vcm vcm_source 0 1.65
rcm vcm_source vcm 1k

* CLOCK AND CONTROLS
vclk clk 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
vrstn rst_n 0 pwl(0 0 2.9u 0 2.902u {vddl})
vfrst frst 0 pwl(0 {vddl} 0.8u {vddl} 0.802u 0)
vconv conv 0 {conv*vddl}
vgain gain_x4 0 {gain > 2 ? vddl : 0}

xseq clk rst_n gain_x4 conv rs prst srst ssig az xfer cm1 cm2 g1 valid vddl_seq 0 cds_seq_short

* THREE COLUMNS
* Each column has its own bias, column load and level shifters, as in the column, around the
* drawn array. The 0.5 uA references stand for the sensor's bias generator.
iref0 vddh iref0 0.5u
iref1 vddh iref1 0.5u
iref2 vddh iref2 0.5u
xdrive0 col0 outp0 outn0 iref0 srst ssig az xfer cm1 cm2 g1 vbn0 vbnc0 vbp0 vbpc0 vbcm0
+ srst0 srstb0 ssig0 ssigb0 xfer0 xferb0 az0 azb0 g10 g1b0 cm10 cm1b0 cm20 cm2b0 vddl vddh 0 column_drive
xdrive1 col1 outp1 outn1 iref1 srst ssig az xfer cm1 cm2 g1 vbn1 vbnc1 vbp1 vbpc1 vbcm1
+ srst1 srstb1 ssig1 ssigb1 xfer1 xferb1 az1 azb1 g11 g1b1 cm11 cm1b1 cm21 cm2b1 vddl vddh 0 column_drive
xdrive2 col2 outp2 outn2 iref2 srst ssig az xfer cm1 cm2 g1 vbn2 vbnc2 vbp2 vbpc2 vbcm2
+ srst2 srstb2 ssig2 ssigb2 xfer2 xferb2 az2 azb2 g12 g1b2 cm12 cm1b2 cm22 cm2b2 vddl vddh 0 column_drive
xarray
+ col0 outp0 outn0 vbn0 vbnc0 vbp0 vbpc0 vbcm0 srst0 srstb0 ssig0 ssigb0 xfer0 xferb0 az0 azb0 g10 g1b0 cm10 cm1b0 cm20 cm2b0
+ col1 outp1 outn1 vbn1 vbnc1 vbp1 vbpc1 vbcm1 srst1 srstb1 ssig1 ssigb1 xfer1 xferb1 az1 azb1 g11 g1b1 cm11 cm1b1 cm21 cm2b1
+ col2 outp2 outn2 vbn2 vbnc2 vbp2 vbpc2 vbcm2 srst2 srstb2 ssig2 ssigb2 xfer2 xferb2 az2 azb2 g12 g1b2 cm12 cm1b2 cm22 cm2b2
+ vcm vddh 0 core_array

* NEXT STAGE
* comparator inputs of the single-slope converters, 200 fF a side
xloadp0 outp0 0 cap_cmim w=11.4u l=11.4u
xloadn0 outn0 0 cap_cmim w=11.4u l=11.4u
xloadp1 outp1 0 cap_cmim w=11.4u l=11.4u
xloadn1 outn1 0 cap_cmim w=11.4u l=11.4u
xloadp2 outp2 0 cap_cmim w=11.4u l=11.4u
xloadn2 outn2 0 cap_cmim w=11.4u l=11.4u

* PIXELS
* Rows 0 and 1 start the columns and row 2 is the dark reference. In row 3 both neighbours step
* full scale while the middle column reads dark, row 4 is dark again so that no column carries a
* bright row into row 5, and in row 5 the middle column steps while its neighbours read dark.
xa0 col0 rs prst frst vddl vddh 0 pixel_slot row=0 signal=0
xa1 col0 rs prst frst vddl vddh 0 pixel_slot row=1 signal=0
xa2 col0 rs prst frst vddl vddh 0 pixel_slot row=2 signal=0
xa3 col0 rs prst frst vddl vddh 0 pixel_slot row=3 step={full_scale}
xa4 col0 rs prst frst vddl vddh 0 pixel_slot row=4 signal=0
xa5 col0 rs prst frst vddl vddh 0 pixel_slot row=5 signal=0
xb0 col1 rs prst frst vddl vddh 0 pixel_slot row=0 signal=0
xb1 col1 rs prst frst vddl vddh 0 pixel_slot row=1 signal=0
xb2 col1 rs prst frst vddl vddh 0 pixel_slot row=2 signal=0
xb3 col1 rs prst frst vddl vddh 0 pixel_slot row=3 signal=0
xb4 col1 rs prst frst vddl vddh 0 pixel_slot row=4 signal=0
xb5 col1 rs prst frst vddl vddh 0 pixel_slot row=5 step={full_scale}
xc0 col2 rs prst frst vddl vddh 0 pixel_slot row=0 signal=0
xc1 col2 rs prst frst vddl vddh 0 pixel_slot row=1 signal=0
xc2 col2 rs prst frst vddl vddh 0 pixel_slot row=2 signal=0
xc3 col2 rs prst frst vddl vddh 0 pixel_slot row=3 step={full_scale}
xc4 col2 rs prst frst vddl vddh 0 pixel_slot row=4 signal=0
xc5 col2 rs prst frst vddl vddh 0 pixel_slot row=5 signal=0

.tran 5n {trst+6*trow+tclk/2} 0 20n uic
.control
save v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(ssig) v(srst) v(valid)
+ v(xa0.pd) v(xa1.pd) v(xa2.pd) v(xa3.pd) v(xa4.pd) v(xa5.pd)
+ v(xb0.pd) v(xb1.pd) v(xb2.pd) v(xb3.pd) v(xb4.pd) v(xb5.pd)
+ v(xc0.pd) v(xc1.pd) v(xc2.pd) v(xc3.pd) v(xc4.pd) v(xc5.pd)
run
let vdiff0 = v(outp0) - v(outn0)
let vdiff1 = v(outp1) - v(outn1)
let vdiff2 = v(outp2) - v(outn2)
let ssig = v(ssig)
let srst = v(srst)
let valid = v(valid)
let c0pd0 = v(xa0.pd)
let c0pd1 = v(xa1.pd)
let c0pd2 = v(xa2.pd)
let c0pd3 = v(xa3.pd)
let c0pd4 = v(xa4.pd)
let c0pd5 = v(xa5.pd)
let c1pd0 = v(xb0.pd)
let c1pd1 = v(xb1.pd)
let c1pd2 = v(xb2.pd)
let c1pd3 = v(xb3.pd)
let c1pd4 = v(xb4.pd)
let c1pd5 = v(xb5.pd)
let c2pd0 = v(xc0.pd)
let c2pd1 = v(xc1.pd)
let c2pd2 = v(xc2.pd)
let c2pd3 = v(xc3.pd)
let c2pd4 = v(xc4.pd)
let c2pd5 = v(xc5.pd)
set wr_singlescale
set wr_vecnames
wrdata crosstalk.txt vdiff0 vdiff1 vdiff2 ssig srst valid c0pd0 c0pd1 c0pd2 c0pd3 c0pd4 c0pd5 c1pd0 c1pd1 c1pd2 c1pd3 c1pd4 c1pd5 c2pd0 c2pd1 c2pd2 c2pd3 c2pd4 c2pd5

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
let cpu_s_per_row = cpu_s / 6
print cpu_s cpu_s_per_row
.endc
.end
