sequence: what remains of the previous row and of the column level in the held output
* rows 1 to 5 at x1, row 6 at x4

* TIMING
* A row here is 78 clocks and a hold of 2, after 1 us of reset.
.param tclk=100n trow={80*tclk} tstart=1u edge=2n
.param vr=1.5 vs=1.0 vsx4=1.29 dark=0.1 crowbar={(vs+vr)/2}

* SUPPLIES AND REFERENCES
vddh vddh 0 {vdd}
vcm vcm_source 0 1.65
rcm vcm_source vcm 1k
iref vddh iref 0.5u
xbias iref vbn vbnc vbp vbpc vbcm vddh 0 bias

* SWITCH CONTROLS
* Logic-level controls reach the core as in the column, through a kit buffer and the level
* shifter of each switch pair. During reset the sequencer holds auto-zero, both samplers and
* both CMFB phases closed.
vddl vddl 0 {vddl}
vreset reset 0 pwl(0 1 {tstart} 1 {tstart+edge} 0)
vazrow azrow 0 pulse(0 1 {tstart+1*tclk} {edge} {edge} {46*tclk-edge} {trow})
vsigrow sigrow 0 pulse(0 1 {tstart+5*tclk} {edge} {edge} {15*tclk-edge} {trow})
vrstrow rstrow 0 pulse(0 1 {tstart+5*tclk} {edge} {edge} {41*tclk-edge} {trow})
vcm1row cm1row 0 pulse(0 1 {tstart+1*tclk} {edge} {edge} {3*tclk-edge} {trow})
vcm2row cm2row 0 pulse(0 1 {tstart+5*tclk} {edge} {edge} {3*tclk-edge} {trow})
vxferrow xferrow 0 pulse(0 1 {tstart+48*tclk} {edge} {edge} {32*tclk-edge} {trow})
vgainrow gainrow 0 pwl(0 1 {tstart+5*trow-10*tclk} 1 {tstart+5*trow-10*tclk+edge} 0)
bazlogic azlogic 0 v={vddl}*max(v(azrow), v(reset))
bsiglogic siglogic 0 v={vddl}*max(v(sigrow), v(reset))
brstlogic rstlogic 0 v={vddl}*max(v(rstrow), v(reset))
bcm1logic cm1logic 0 v={vddl}*max(v(cm1row), v(reset))
bcm2logic cm2logic 0 v={vddl}*max(v(cm2row), v(reset))
bxferlogic xferlogic 0 v={vddl}*v(xferrow)
bg1logic g1logic 0 v={vddl}*v(gainrow)
xbaz azin azlogic vddl 0 sg13g2_buf_1
xbsig sigin siglogic vddl 0 sg13g2_buf_1
xbrst rstin rstlogic vddl 0 sg13g2_buf_1
xbcm1 cm1in cm1logic vddl 0 sg13g2_buf_1
xbcm2 cm2in cm2logic vddl 0 sg13g2_buf_1
xbxfer xferin xferlogic vddl 0 sg13g2_buf_1
xbg1 g1in g1logic vddl 0 sg13g2_buf_1
xlsaz azin az azb vddl vddh 0 level_shifter
xlssig sigin ssig ssigb vddl vddh 0 level_shifter
xlsrst rstin srst srstb vddl vddh 0 level_shifter
xlscm1 cm1in cm1 cm1b vddl vddh 0 level_shifter
xlscm2 cm2in cm2 cm2b vddl vddh 0 level_shifter
xlsxfer xferin xfer xferb vddl vddh 0 level_shifter
xlsg1 g1in g1 g1b vddl vddh 0 level_shifter

* COLUMN
* The follower is a source behind 10 kohm. Rows 1, 2, 4 and 6 are bright (VS then VR).
* Rows 3 and 5 are dark, both after a bright row, at two column levels DARK apart.
.param t1={tstart} t2={tstart+trow} t3={tstart+2*trow} t4={tstart+3*trow} t5={tstart+4*trow}
.param t6={tstart+5*trow}
vcolumn follower 0 pwl(
+ 0 1.35
+ {t1+5*tclk} 1.35 {t1+5*tclk+edge} {vs} {t1+21*tclk} {vs} {t1+21*tclk+edge} {vr}
+ {t2} {vr} {t2+edge} {crowbar}
+ {t2+5*tclk} {crowbar} {t2+5*tclk+edge} {vs} {t2+21*tclk} {vs} {t2+21*tclk+edge} {vr}
+ {t3} {vr} {t3+edge} {crowbar}
+ {t3+5*tclk} {crowbar} {t3+5*tclk+edge} {vr}
+ {t4+5*tclk} {vr} {t4+5*tclk+edge} {vs} {t4+21*tclk} {vs} {t4+21*tclk+edge} {vr}
+ {t5} {vr} {t5+edge} {crowbar}
+ {t5+5*tclk} {crowbar} {t5+5*tclk+edge} {vr-dark}
+ {t6} {vr-dark} {t6+edge} {vr}
+ {t6+5*tclk} {vr} {t6+5*tclk+edge} {vsx4} {t6+21*tclk} {vsx4} {t6+21*tclk+edge} {vr} )
rfollower follower col 10k
xwire_col col 0 cparasitic c=1p

* SAMPLING PAIR AND AMPLIFIER
xcore col outp outn vcm vbn vbnc vbp vbpc vbcm srst srstb ssig ssigb xfer xferb
+ az azb g1 g1b cm1 cm1b cm2 cm2b vddh 0 core

* LOADS AS IN THE COLUMN
xloadp outp 0 cap_cmim w=11.4u l=11.4u
xloadn outn 0 cap_cmim w=11.4u l=11.4u
xwire_outp outp 0 cparasitic c=20f
xwire_outn outn 0 cparasitic c=20f
xwire_vbn vbn 0 cparasitic c=20f
xwire_vbp vbp 0 cparasitic c=20f

* PROBES
* A meas result keeps about seven digits, so the common mode is probed as its offset from VCM.
bsumcm sumcm 0 v=0.5*(v(xcore.inp)+v(xcore.inn))-v(vcm)
bvdiff vdiff 0 v=v(outp)-v(outn)

.control
* The CMFB plate nodes float between refreshes, and at reltol 1e-4 their charge drifted by a few
* hundred microvolts of common mode from row to row, so this run takes 1e-5 as cmsettle does.
option reltol=1e-5
save sumcm vdiff ssig srst vddh col
tran 1n 49u 0 20n

* SAMPLING INSTANTS
* As in cmsettle, each common mode is read one edge before its switch starts to open, and
* the held output one clock before the row ends. Reset gives every control one fall more.
let half = 0.5*v(vddh)[0]
let tclk = 100e-9
let edge = 2e-9
let trow = 80*tclk
foreach row 2 3 4 5 6
  let fall = $row + 1
  let tsig = -1
  let trst = -1
  let cmsig = -9
  let cmrst = -9
  let held = -9
  let colsig = -9
  let colrst = -9
  meas tran tsig when v(ssig)=$&half fall=$&fall
  meas tran trst when v(srst)=$&half fall=$&fall
  let tsig = tsig - edge
  let trst = trst - edge
  let tend = 1e-6 + $row*trow - tclk
  meas tran cmsig find v(sumcm) at=$&tsig
  meas tran cmrst find v(sumcm) at=$&trst
  meas tran held find v(vdiff) at=$&tend
  meas tran colsig find v(col) at=$&tsig
  meas tran colrst find v(col) at=$&trst
  if tsig < 0 or trst < 0 or cmsig < -5 or cmrst < -5 or held < -5 or colsig < 0 or colrst < 0
    echo "sequence: row $row missed a sampling instant"
    quit 1
  end
  let move_$row = cmrst - cmsig
  let out_$row = held
  let col_sig_$row = colsig
  let col_rst_$row = colrst
end

* SLEW
* largest rate of the x4 transfer of row 6
let txfer = 1e-6 + 5*trow + 48*tclk
let tstop = txfer + 30*tclk
let rate = abs(deriv(v(vdiff)))
let slew = -1
meas tran slew max rate from=$&txfer to=$&tstop
if slew <= 0
  echo "sequence: no transfer slope in row 6"
  quit 1
end

* FIGURES
let slew_v_per_us = slew*1e-6
print move_2 move_3 move_4 move_5
print out_2 out_3 out_4 out_5 out_6
print col_sig_2 col_rst_2 col_sig_3 col_sig_5
print slew_v_per_us

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
print cpu_s
.endc
.end
