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
tran 0.5n 900n
let half_vddl = v(vddl)[0] / 2
let half_vdd = v(vddh)[0] / 2

* DELAYS
* a failed measure keeps the value set here, which fails the limit
let d_out_rise = 1
let d_outb_fall = 1
let d_out_fall = 1
let d_outb_rise = 1

* second input pulse, after the latch has left its power-up state
meas tran d_out_rise trig v(in) val=half_vddl rise=2 targ v(out) val=half_vdd rise=2
meas tran d_outb_fall trig v(in) val=half_vddl rise=2 targ v(outb) val=half_vdd fall=2
meas tran d_out_fall trig v(in) val=half_vddl fall=2 targ v(out) val=half_vdd fall=2
meas tran d_outb_rise trig v(in) val=half_vddl fall=2 targ v(outb) val=half_vdd rise=2

let delay_rise_ns = 1e9 * max(d_out_rise, d_outb_fall)
let delay_fall_ns = 1e9 * max(d_out_fall, d_outb_rise)
print delay_rise_ns delay_fall_ns

* CPU TIME
* rusage gives no vector and this build reports wall time there, so the
* process's CPU ticks (100 per second) are read from /proc instead
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
print cpu_s
.endc
.end
