sequence: what remains of the previous row and of the column level in the held output
* two slices that differ in single rows, rows 1 to 4 at x1 and row 5 at x4

* TIMING
* A row here is 78 clocks and a hold of 2. Reset lasts 6 us, so the decoupled bias lines have
* settled before the first row.
.param tclk=100n trow={80*tclk} tstart=6u edge=2n
.param vr=1.5 vs=1.0 vsx4=1.29

* SUPPLIES AND REFERENCES
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vcm vcm_source 0 1.65
rcm vcm_source vcm 1k
iref vddh iref 0.5u
xbias iref vbn vbnc vbp vbpc vbcm vbnl vbncl vddh 0 bias

* SWITCH CONTROLS
* Logic-level controls reach each core as in the column, through a kit buffer and the level
* shifter of each switch pair. During reset the sequencer holds auto-zero, both samplers and
* both CMFB phases closed.
vreset reset 0 pwl(0 1 {tstart} 1 {tstart+edge} 0)
vazrow azrow 0 pulse(0 1 {tstart+1*tclk} {edge} {edge} {46*tclk-edge} {trow})
vsigrow sigrow 0 pulse(0 1 {tstart+5*tclk} {edge} {edge} {15*tclk-edge} {trow})
vrstrow rstrow 0 pulse(0 1 {tstart+5*tclk} {edge} {edge} {41*tclk-edge} {trow})
vcm1row cm1row 0 pulse(0 1 {tstart+1*tclk} {edge} {edge} {3*tclk-edge} {trow})
vcm2row cm2row 0 pulse(0 1 {tstart+5*tclk} {edge} {edge} {3*tclk-edge} {trow})
vxferrow xferrow 0 pulse(0 1 {tstart+48*tclk} {edge} {edge} {32*tclk-edge} {trow})
vgainrow gainrow 0 pwl(0 1 {tstart+4*trow} 1 {tstart+4*trow+edge} 0)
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

* SLICE
* Level shifters, core, loads as in the column, and the follower as a source behind 10 kohm.
* A row's column sits at its signal level from row start and rises to its reset level at
* clock 21. Rows 1 to 4 are at x1, row 5 is a full-scale x4 step. Row 1 is bright in both
* slices, and each slice's own rows follow from its parameters.
.subckt slice AZIN SIGIN RSTIN CM1IN CM2IN XFERIN G1IN VCM VBN VBNC VBP VBPC VBCM VDDL VDDH VSS
+ params: bright2=1 shift4=0 shift5=0
xlsaz AZIN az azb VDDL VDDH VSS level_shifter
xlssig SIGIN ssig ssigb VDDL VDDH VSS level_shifter
xlsrst RSTIN srst srstb VDDL VDDH VSS level_shifter
xlscm1 CM1IN cm1 cm1b VDDL VDDH VSS level_shifter
xlscm2 CM2IN cm2 cm2b VDDL VDDH VSS level_shifter
xlsxfer XFERIN xfer xferb VDDL VDDH VSS level_shifter
xlsg1 G1IN g1 g1b VDDL VDDH VSS level_shifter
vcolumn follower VSS pwl(
+ 0 1.35 {tstart+5*tclk} 1.35 {tstart+5*tclk+edge} {vs}
+ {tstart+21*tclk} {vs} {tstart+21*tclk+edge} {vr}
+ {tstart+trow} {vr} {tstart+trow+edge} {vr-bright2*(vr-vs)}
+ {tstart+trow+21*tclk} {vr-bright2*(vr-vs)} {tstart+trow+21*tclk+edge} {vr}
+ {tstart+3*trow} {vr} {tstart+3*trow+edge} {vr-shift4}
+ {tstart+4*trow} {vr-shift4} {tstart+4*trow+edge} {vsx4+shift5}
+ {tstart+4*trow+21*tclk} {vsx4+shift5} {tstart+4*trow+21*tclk+edge} {vr} )
rfollower follower col 10k
xwire_col col VSS cparasitic c=1p
xcore col outp outn VCM VBN VBNC VBP VBPC VBCM srst srstb ssig ssigb xfer xferb
+ az azb g1 g1b cm1 cm1b cm2 cm2b VDDH VSS core
xloadp outp VSS cap_cmim w=11.4u l=11.4u
xloadn outn VSS cap_cmim w=11.4u l=11.4u
xwire_outp outp VSS cparasitic c=20f
xwire_outn outn VSS cparasitic c=20f
* A meas result keeps about seven digits, so the common mode is probed as its offset from VCM
* and each plate as its offset from the column.
bsumcm sumcm VSS v=0.5*(v(xcore.inp)+v(xcore.inn))-v(VCM)
bvdiff vdiff VSS v=v(outp)-v(outn)
bsigjump sigjump VSS v=v(xcore.xcds.csig_col)-v(col)
brstjump rstjump VSS v=v(xcore.xcds.crst_col)-v(col)
.ends slice

* Slice b differs from slice a in three rows, each compared with a's at the same instant:
* row 2 is dark instead of bright (the previous row of row 3), row 4 is a dark row 25 mV lower
* (about three sigma of the followers' offsets), and row 5's signal level is 160 mV higher, at
* the lower step of the model's x4 gain frame.
* Through row 1 the slices are identical, which gives the floor of the comparison.
xa azin sigin rstin cm1in cm2in xferin g1in vcm vbn vbnc vbp vbpc vbcm vddl vddh 0 slice
xb azin sigin rstin cm1in cm2in xferin g1in vcm vbn vbnc vbp vbpc vbcm vddl vddh 0 slice
+ bright2=0 shift4=25m shift5=160m
* A meas result keeps about seven digits, so the held outputs are also compared directly.
bsplit split 0 v=v(xa.vdiff)-v(xb.vdiff)
xwire_vbn vbn 0 cparasitic c=20f
xwire_vbp vbp 0 cparasitic c=20f

.control
* The CMFB plate nodes float between refreshes, and at reltol 1e-4 their charge drifted by a few
* hundred microvolts of common mode from row to row, so this run takes 1e-5 as cmsettle does.
option reltol=1e-5
save xa.sumcm xa.vdiff xa.col xa.sigjump xa.rstjump xb.sumcm xb.vdiff xb.col xb.sigjump xb.rstjump
save xa.ssig xa.srst xa.az xa.xfer split vddh
tran 1n 47u 0 20n

* SAMPLING INSTANTS
* As in cmsettle, each common mode is read one edge before its switch starts to open, and
* the held output one clock before the row ends. Each plate is read half a clock after its
* switch opens, before the column moves again. Reset gives every control one fall more.
* az rises at clock 1 of every row, the first included, so row N ends a clock before rise N+1.
let half = 0.5*v(vddh)[0]
let tclk = 100e-9
let edge = 2e-9
foreach row 1 2 3 4 5
  let fall = $row + 1
  let tsig = -1
  let trst = -1
  let tnext = -1
  meas tran tsig when v(xa.ssig)=$&half fall=$&fall
  meas tran trst when v(xa.srst)=$&half fall=$&fall
  meas tran tnext when v(xa.az)=$&half rise=$&fall
  if tsig < 0 or trst < 0 or tnext < 0
    echo "sequence: row $row missed a sampling instant"
    quit 1
  end
  let tsigheld = tsig + tclk/2
  let trstheld = trst + tclk/2
  let tsig = tsig - edge
  let trst = trst - edge
  let tend = tnext - 2*tclk
  let apart = -9
  meas tran apart find v(split) at=$&tend
  if apart < -5
    echo "sequence: row $row was not compared"
    quit 1
  end
  let split_$row = apart
  foreach slice a b
    let cmsig = -9
    let cmrst = -9
    let held = -9
    let colsig = -9
    let colrst = -9
    let sigjump = -9
    let rstjump = -9
    meas tran cmsig find v(x{$slice}.sumcm) at=$&tsig
    meas tran cmrst find v(x{$slice}.sumcm) at=$&trst
    meas tran held find v(x{$slice}.vdiff) at=$&tend
    meas tran colsig find v(x{$slice}.col) at=$&tsig
    meas tran colrst find v(x{$slice}.col) at=$&trst
    meas tran sigjump find v(x{$slice}.sigjump) at=$&tsigheld
    meas tran rstjump find v(x{$slice}.rstjump) at=$&trstheld
    if cmsig < -5 or cmrst < -5 or held < -5 or colsig < 0 or colrst < 0 or sigjump < -5 or rstjump < -5
      echo "sequence: row $row of slice $slice was not read"
      quit 1
    end
    let move_{$slice}$row = cmrst - cmsig
    let cm_sig_{$slice}$row = cmsig
    let out_{$slice}$row = held
    let col_sig_{$slice}$row = colsig
    let col_rst_{$slice}$row = colrst
    let jump_sig_{$slice}$row = sigjump
    let jump_rst_{$slice}$row = rstjump
  end
end

* SLEW
* The crowbar's edge couples straight onto the outputs, a spike of tens of volts per
* microsecond that is no slewing, so the rate is taken from SLEW_SKIP after xfer rises in
* row 5 to the end of the transfer.
let txfer = -1
meas tran txfer when v(xa.xfer)=$&half rise=5
if txfer < 0
  echo "sequence: no xfer rise in row 5"
  quit 1
end
let slew_from = txfer + 50e-9
let slew_to = txfer + 29*tclk
let rate = abs(deriv(v(xa.vdiff)))
let slew = -1
meas tran slew max rate from=$&slew_from to=$&slew_to
if slew <= 0
  echo "sequence: no transfer slope in row 5"
  quit 1
end

* FIGURES
let slew_v_per_us = slew*1e-6
let slew_from_ns = (slew_from - txfer)*1e9
let slew_to_ns = (slew_to - txfer)*1e9
print move_a1 move_a3 move_a4 move_b1 move_b3 move_b4
print cm_sig_a3 cm_sig_b3
print out_a1 out_a2 out_a3 out_a4 out_a5 out_b1 out_b3 out_b4 out_b5
print split_1 split_3 split_4 split_5
print col_sig_a2 col_rst_a2 col_sig_a4 col_sig_b4 col_sig_a5 col_sig_b5 col_rst_a5
print jump_sig_a4 jump_sig_b4 jump_rst_a4 jump_rst_b4 jump_sig_a5 jump_sig_b5 jump_rst_a5 jump_rst_b5
print slew_v_per_us slew_from_ns slew_to_ns

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
print cpu_s
.endc
.end
