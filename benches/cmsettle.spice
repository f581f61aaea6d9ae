cmsettle: summing-node common mode between the two sampling instants, four rows at x1

.param vdd=3.3 vddl=1.2
.include ../circuits/tgate.spice
.include ../circuits/cds_pair.spice
.include ../circuits/ota.spice
.include ../circuits/cmfb.spice
.include ../circuits/feedback.spice
.include ../circuits/core.spice
.include ../circuits/bias.spice

* TIMING
* A row here is 78 clocks and a hold of 2, after 1 us of reset.
.param tclk=100n trow={80*tclk} tstart=1u edge=2n
.param vs=1.0 vr=1.5 crowbar={(vs+vr)/2}

* SUPPLIES AND REFERENCES
vddh vddh 0 {vdd}
vcm vcm_source 0 1.65
rcm vcm_source vcm 1k
iref vddh iref 0.5u
xbias iref vbn vbnc vbp vbpc vbcm vddh 0 bias

* SWITCH CONTROLS
* During reset the sequencer holds auto-zero, both samplers and both CMFB phases closed.
vreset reset 0 pwl(0 1 {tstart} 1 {tstart+edge} 0)
vazrow azrow 0 pulse(0 1 {tstart+1*tclk} {edge} {edge} {46*tclk-edge} {trow})
vsigrow sigrow 0 pulse(0 1 {tstart+5*tclk} {edge} {edge} {15*tclk-edge} {trow})
vrstrow rstrow 0 pulse(0 1 {tstart+5*tclk} {edge} {edge} {41*tclk-edge} {trow})
vcm1row cm1row 0 pulse(0 1 {tstart+1*tclk} {edge} {edge} {3*tclk-edge} {trow})
vcm2row cm2row 0 pulse(0 1 {tstart+5*tclk} {edge} {edge} {3*tclk-edge} {trow})
vxferrow xferrow 0 pulse(0 1 {tstart+48*tclk} {edge} {edge} {32*tclk-edge} {trow})
baz az 0 v={vdd}*max(v(azrow), v(reset))
bazb azb 0 v={vdd}*(1 - max(v(azrow), v(reset)))
bssig ssig 0 v={vdd}*max(v(sigrow), v(reset))
bssigb ssigb 0 v={vdd}*(1 - max(v(sigrow), v(reset)))
bsrst srst 0 v={vdd}*max(v(rstrow), v(reset))
bsrstb srstb 0 v={vdd}*(1 - max(v(rstrow), v(reset)))
bcm1 cm1 0 v={vdd}*max(v(cm1row), v(reset))
bcm1b cm1b 0 v={vdd}*(1 - max(v(cm1row), v(reset)))
bcm2 cm2 0 v={vdd}*max(v(cm2row), v(reset))
bcm2b cm2b 0 v={vdd}*(1 - max(v(cm2row), v(reset)))
bxfer xfer 0 v={vdd}*v(xferrow)
bxferb xferb 0 v={vdd}*(1 - v(xferrow))
vg1 g1 0 {vdd}
vg1b g1b 0 0

* COLUMN
* The follower is a source behind 10 kohm. Until clock 5 the line sits at the level the
* previous row left on the plates, so the sampling switches close onto the largest step.
* Rows 1, 2 and 4 are bright (VS then VR), row 3 is dark (VR throughout).
.param t1={tstart} t2={tstart+trow} t3={tstart+2*trow} t4={tstart+3*trow}
vcolumn follower 0 pwl(
+ 0 1.35
+ {t1+5*tclk} 1.35 {t1+5*tclk+edge} {vs} {t1+21*tclk} {vs} {t1+21*tclk+edge} {vr}
+ {t2} {vr} {t2+edge} {crowbar}
+ {t2+5*tclk} {crowbar} {t2+5*tclk+edge} {vs} {t2+21*tclk} {vs} {t2+21*tclk+edge} {vr}
+ {t3} {vr} {t3+edge} {crowbar}
+ {t3+5*tclk} {crowbar} {t3+5*tclk+edge} {vr}
+ {t4+5*tclk} {vr} {t4+5*tclk+edge} {vs} {t4+21*tclk} {vs} {t4+21*tclk+edge} {vr} )
rfollower follower col 10k
xwire_col col 0 cparasitic c=1p

* SAMPLING PAIR AND AMPLIFIER
xcore col outp outn vcm vbn vbnc vbp vbpc vbcm srst srstb ssig ssigb xfer xferb
+ az azb g1 g1b cm1 cm1b cm2 cm2b vddh 0 core

* LOADS AS IN THE COLUMN
cnextp outp 0 200f
cnextn outn 0 200f
xwire_outp outp 0 cparasitic c=20f
xwire_outn outn 0 cparasitic c=20f
xwire_vbn vbn 0 cparasitic c=20f
xwire_vbp vbp 0 cparasitic c=20f

* PROBES
bsumcm sumcm 0 v=0.5*(v(xcore.inp)+v(xcore.inn))

.control
* The CMFB plate nodes float between refreshes, and at reltol 1e-4 their charge drifted by a few
* hundred microvolts of common mode from row to row. 1e-5 agreed with 1e-6 at tt for the same CPU time.
option reltol=1e-5
save sumcm ssig srst cm2 vddh
tran 1n 33u 0 20n

* SAMPLING INSTANTS
* Each instant is found as the 50 % fall of its control in the row, and the common mode is
* read one edge time earlier, just before that switch starts to open. Its own gate feedthrough
* belongs to the sampling pair and stays out of the figure. Reset gives every control one fall
* more, and each value starts impossible because a failed meas keeps the old one.
let half = 0.5*v(vddh)[0]
let tclk = 100e-9
let edge = 2e-9
foreach row 2 4
  let fall = $row + 1
  let tsig = -1
  let trst = -1
  let tcm2 = -1
  let cmsig = -9
  let cmrst = -9
  let cmbefore = -9
  meas tran tsig when v(ssig)=$&half fall=$&fall
  meas tran trst when v(srst)=$&half fall=$&fall
  meas tran tcm2 when v(cm2)=$&half fall=$&fall
  let tsig = tsig - edge
  let trst = trst - edge
  let tbefore = tcm2 - 3*tclk - 2*edge
  meas tran cmsig find v(sumcm) at=$&tsig
  meas tran cmrst find v(sumcm) at=$&trst
  meas tran cmbefore find v(sumcm) at=$&tbefore
  if tsig < 0 or trst < 0 or tcm2 < 0 or cmsig < 0 or cmrst < 0 or cmbefore < 0
    echo "cmsettle: row $row missed a sampling instant"
    quit 1
  end
  let cmsig_$row = cmsig
  let move_$row = (cmrst - cmsig)*1e6
  let kick_$row = (cmsig - cmbefore)*1e3
end

* FIGURES
* Row 2 follows a bright row and row 4 a dark one. The worse row gives each figure.
let cm_move_uv = move_2
if abs(move_4) > abs(move_2)
  let cm_move_uv = move_4
end
let cm_residual_uv = (cmsig_2 - cmsig_4)*1e6
let cm_offset_mv = (cmsig_2 - 1.65)*1e3
if abs(cmsig_4 - 1.65) > abs(cmsig_2 - 1.65)
  let cm_offset_mv = (cmsig_4 - 1.65)*1e3
end
* The refresh kick is the step across CM2 and the clock-5 reconnection, read once both have settled.
let refresh_kick_mv = kick_2
if abs(kick_4) > abs(kick_2)
  let refresh_kick_mv = kick_4
end
print cm_move_uv
print cm_residual_uv
print cm_offset_mv
print refresh_kick_mv

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
print cpu_s
.endc
.end
