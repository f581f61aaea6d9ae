level shifter delay at 20 fF loads
.include ../circuits/level_shifter.spice
.param vdd=3.3 vddl=1.2

* SUPPLIES
vh vddh 0 {vdd}
vl vddl 0 {vddl}

* INPUT
* the kit buffer gives the shifter a real 1.2 V cell edge
vin a 0 pulse(0 {vddl} 100n 100p 100p 200n 400n)
xbuf in a vddl 0 sg13g2_buf_1

* SHIFTER AND LOADS
xls in out outb vddl vddh 0 level_shifter
cout out 0 20f
coutb outb 0 20f

.control
tran 20p 900n

* a failed measure keeps the value set here, which fails the limit
let d_out_rise = 1
let d_outb_fall = 1
let d_out_fall = 1
let d_outb_rise = 1

* second input pulse, after the latch has left its power-up state
meas tran d_out_rise trig v(in) val=vddl/2 rise=2 targ v(out) val=vdd/2 rise=2
meas tran d_outb_fall trig v(in) val=vddl/2 rise=2 targ v(outb) val=vdd/2 fall=2
meas tran d_out_fall trig v(in) val=vddl/2 fall=2 targ v(out) val=vdd/2 fall=2
meas tran d_outb_rise trig v(in) val=vddl/2 fall=2 targ v(outb) val=vdd/2 rise=2

let delay_rise_ns = 1e9 * max(d_out_rise, d_outb_fall)
let delay_fall_ns = 1e9 * max(d_out_fall, d_outb_rise)
print delay_rise_ns delay_fall_ns

rusage totalcputime
.endc
.end
