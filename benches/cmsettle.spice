cmsettle: summing-node common mode between the two sampling instants, six rows at x1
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
* held 2.4 us past the supply ramp, longer than the bias start-up, so the CMFB preset sees
* settled bias lines; released between clock edges, so the first row starts at 3.15 us
vrstn rst_n 0 pwl(0 0 2.9u 0 2.902u {vddl})
vfrst frst 0 pwl(0 {vddl} 0.8u {vddl} 0.802u 0)
vconv conv 0 0
vgain gain_x4 0 0

xseq clk rst_n gain_x4 conv rs prst srst ssig az xfer cm1 cm2 g1 valid vddl_seq 0 cds_seq_short
xrig col outp outn srst ssig az xfer cm1 cm2 g1 vcm vddl vddh 0 readout_rig

* PIXELS
* Rows 0 and 1 preset the CMFB. Row 4 is dark and the others bright (about 0.54 V at the
* pixel at ss_hot), so row 3 is a bright row after a bright row and row 5 one after a dark row.
* The bright pixels are exposed before their row, as in a sensor, so the column stays still
* from the row start until s_sig opens. A pixel given an exact step moves the column in
* clocks 9 to 17 instead, and at ss_hot the common mode was then still settling at clock 20
* (0.6 mV apart from the same bench with pixels exposed before their row).
xs0 col rs prst frst vddl vddh 0 pixel_slot row=0 signal=0
xs1 col rs prst frst vddl vddh 0 pixel_slot row=1 signal=0
xs2 col rs prst frst vddl vddh 0 pixel_slot row=2 signal=0.5
xs3 col rs prst frst vddl vddh 0 pixel_slot row=3 signal=0.5
xs4 col rs prst frst vddl vddh 0 pixel_slot row=4 signal=0
xs5 col rs prst frst vddl vddh 0 pixel_slot row=5 signal=0.5

* PROBES
bsumcm sumcm 0 v=0.5*(v(xrig.xcol.xcore.inp)+v(xrig.xcol.xcore.inn))

* row 5 ends with its s_rst sample at clock 46
.tran 5n {trst+5*trow+50*tclk} 0 20n uic
.control
* The CMFB plate nodes float between refreshes, and at reltol 1e-4 their charge drifted by a few
* hundred microvolts of common mode from row to row. 1e-5 agreed with 1e-6 at tt for the same CPU time.
option reltol=1e-5
save sumcm ssig srst vddl
run

* SAMPLING INSTANTS
* Each instant is found as the half-swing fall of the sequencer's output in the row, ahead of
* the level shifter, and the common mode is read one edge time earlier, before the switch
* starts to open. Its own gate feedthrough belongs to the sampling pair and stays out of the
* figure. Leaving reset gives both controls one fall more, so row N ends with fall N + 2. Each
* value starts impossible because a failed meas keeps the old one.
let half = 0.5*v(vddl)[0]
let tclk = 100e-9
let edge = 2e-9
foreach row 3 5
  let fall = $row + 2
  let tsig = -1
  let trst = -1
  let cmsig = -9
  let cmrst = -9
  let cmbefore = -9
  meas tran tsig when v(ssig)=$&half fall=$&fall
  meas tran trst when v(srst)=$&half fall=$&fall
  let tbefore = tsig - 15*tclk - 2*edge
  let tsig = tsig - edge
  let trst = trst - edge
  meas tran cmsig find v(sumcm) at=$&tsig
  meas tran cmrst find v(sumcm) at=$&trst
  meas tran cmbefore find v(sumcm) at=$&tbefore
  if tsig < 0 or trst < 0 or tbefore < 0 or cmsig < 0 or cmrst < 0 or cmbefore < 0
    echo "cmsettle: row $row missed a sampling instant"
    quit 1
  end
  let cmsig_$row = cmsig
  let move_$row = (cmrst - cmsig)*1e6
  let kick_$row = (cmsig - cmbefore)*1e3
end

* FIGURES
* Row 3 follows a bright row and row 5 a dark one. The worse row gives each figure.
let cm_move_uv = move_3
if abs(move_5) > abs(move_3)
  let cm_move_uv = move_5
end
let cm_offset_mv = (cmsig_3 - 1.65)*1e3
if abs(cmsig_5 - 1.65) > abs(cmsig_3 - 1.65)
  let cm_offset_mv = (cmsig_5 - 1.65)*1e3
end
* The refresh kick is the step across CM2 and the clock-5 reconnection, read at s_sig opening.
let refresh_kick_mv = kick_3
if abs(kick_5) > abs(kick_3)
  let refresh_kick_mv = kick_5
end
print cm_move_uv
print cm_offset_mv
print refresh_kick_mv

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
