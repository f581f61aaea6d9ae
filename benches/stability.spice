Amplifier loop gain and phase margin in auto-zero, x1 and x4, differential and common-mode loops

.param vdd=3.3 vddl=1.2
.include ../circuits/tgate.spice
.include ../circuits/ota.spice
.include ../circuits/cmfb.spice
.include ../circuits/feedback.spice
.include ../circuits/bias.spice
.include ../circuits/cds_pair.spice

* The plates of the floating capacitors (CMFB switched capacitors, crowbarred sampling
* capacitors) have no DC path but switch leakage, which stops the operating point at the
* cold corners. 100 Gohm from every node gives them a level and is open above a few hertz.
.option rshunt=1e11

* LOOP CELL
* The loop is opened at the ota outputs by double injection, a series voltage source in
* the copy with vinj=1 and a shunt current source in the copy with vinj=0. phase=180 drives
* the two sides in antisymmetry (differential loop), phase=0 in symmetry (common-mode loop).
* sample=1 connects both sampling capacitors to the column, sample=0 lets them float as in
* clocks 1 to 4, the lightest load on the outputs in auto-zero.
.subckt loop VDDH az=1 g1=0 sample=0 vinj=1 phase=180

* reference and bias
iref VDDH iref 0.5u
xbias iref vbn vbnc vbp vbpc vbcm VDDH 0 bias
vcm vcm 0 1.65

* static switch controls, CMFB in its hold (cm1 and cm2 low)
vaz az 0 {az*vdd}
vazb azb 0 {(1-az)*vdd}
vg1 g1 0 {g1*vdd}
vg1b g1b 0 {(1-g1)*vdd}
vsample sample 0 {sample*vdd}
vsampleb sampleb 0 {(1-sample)*vdd}
vxfer xfer 0 {(1-az)*vdd}
vxferb xferb 0 {az*vdd}
vcm1 cm1 0 0
vcm1b cm1b 0 {vdd}
vcm2 cm2 0 0
vcm2b cm2b 0 {vdd}

* amplifier
xota inp inn drivep driven cmc vbn vbnc vbp vbpc VDDH 0 ota
xfeedback inp inn outp outn az azb g1 g1b vcm VDDH 0 feedback
xcmfb outp outn cmc vcm vbcm cm1 cm1b cm2 cm2b VDDH 0 cmfb
xcds column inp inn sample sampleb sample sampleb xfer xferb VDDH 0 cds_pair

* column line, the follower's output resistance and the line capacitance
vcolumn columnlevel 0 1.2
rcolumn columnlevel column 20k
xwire_col column 0 cparasitic c=1p

* next stage and wire loads as in the column
cnextp outp 0 200f
cnextn outn 0 200f
xwire_outp outp 0 cparasitic c=20f
xwire_outn outn 0 cparasitic c=20f
xwire_cmc cmc 0 cparasitic c=2f
xwire_vbn vbn 0 cparasitic c=20f
xwire_vbp vbp 0 cparasitic c=20f

* injection
vxp outp drivep dc 0 ac {vinj} 0
vxn outn driven dc 0 ac {vinj} {phase}
ixp 0 drivep dc 0 ac {1-vinj} 0
ixn 0 driven dc 0 ac {1-vinj} {phase}

* DC paths that are open at every frequency of the sweep
* In the hold CMC keeps the level left by the refreshes, at which every CMFB capacitor
* carries VCM - VBCM. The source holds CMC there at DC, through the inductor.
bcmc cmcdc 0 v = 0.5*(v(outp)+v(outn)) - v(vcm) + v(vbcm)
lcmc cmc cmcdc 1e12
* The summing nodes keep the charge of the last auto-zero, where each sat on the opposite output.
lsump inp driven 1e12
lsumn inn drivep 1e12
.ends loop

vsupply vddh 0 {vdd}

xazdv vddh loop az=1 g1=0 sample=0 vinj=1 phase=180
xazdi vddh loop az=1 g1=0 sample=0 vinj=0 phase=180
xazcv vddh loop az=1 g1=0 sample=0 vinj=1 phase=0
xazci vddh loop az=1 g1=0 sample=0 vinj=0 phase=0
xassdv vddh loop az=1 g1=0 sample=1 vinj=1 phase=180
xassdi vddh loop az=1 g1=0 sample=1 vinj=0 phase=180
xasscv vddh loop az=1 g1=0 sample=1 vinj=1 phase=0
xassci vddh loop az=1 g1=0 sample=1 vinj=0 phase=0
xx1dv vddh loop az=0 g1=1 vinj=1 phase=180
xx1di vddh loop az=0 g1=1 vinj=0 phase=180
xx1cv vddh loop az=0 g1=1 vinj=1 phase=0
xx1ci vddh loop az=0 g1=1 vinj=0 phase=0
xx4dv vddh loop az=0 g1=0 vinj=1 phase=180
xx4di vddh loop az=0 g1=0 vinj=0 phase=180
xx4cv vddh loop az=0 g1=0 vinj=1 phase=0
xx4ci vddh loop az=0 g1=0 vinj=0 phase=0

.control
op
print v(xazdv.outp) v(xazdv.outn) v(xazdv.inp) v(xazdv.cmc) v(xazdv.vbcm)
print v(xx4dv.outp) v(xx4dv.outn) v(xx4dv.inp) v(xx4dv.inn) v(xx4dv.cmc)
print v(xx4dv.vbn) v(xx4dv.vbnc) v(xx4dv.vbp) v(xx4dv.vbpc)

ac dec 40 1 1g

* LOOP GAINS
* T = (Tv Ti - 1)/(Tv + Ti + 2), with the differential or common-mode sums of both sides
foreach cfg az ass x1 x4
  let tv = (v(x{$cfg}dv.driven) - v(x{$cfg}dv.drivep))/(v(x{$cfg}dv.outp) - v(x{$cfg}dv.outn))
  let ix = i(v.x{$cfg}di.vxn) - i(v.x{$cfg}di.vxp)
  let ti = (2 - ix)/ix
  let t_d_{$cfg} = (tv*ti - 1)/(tv + ti + 2)
  let tv = (0 - v(x{$cfg}cv.drivep) - v(x{$cfg}cv.driven))/(v(x{$cfg}cv.outp) + v(x{$cfg}cv.outn))
  let ix = 0 - i(v.x{$cfg}ci.vxp) - i(v.x{$cfg}ci.vxn)
  let ti = (2 - ix)/ix
  let t_c_{$cfg} = (tv*ti - 1)/(tv + ti + 2)
end

* CROSSINGS
* A failed meas leaves its vector as it was, so every one starts from an impossible value.
foreach loop d c
  foreach cfg az ass x1 x4
    let mag_{$loop}_{$cfg} = mag(t_{$loop}_{$cfg})
    let ph_{$loop}_{$cfg} = cph(t_{$loop}_{$cfg})*180/pi
    let ugf_{$loop}_{$cfg} = -1
    let phu_{$loop}_{$cfg} = -999
    meas ac ugf_{$loop}_{$cfg} when mag_{$loop}_{$cfg}=1 fall=1
    meas ac phu_{$loop}_{$cfg} find ph_{$loop}_{$cfg} when mag_{$loop}_{$cfg}=1 fall=1
  end
end

* FIGURES
let pm_d_az = 180 + phu_d_az
let pm_d_ass = 180 + phu_d_ass
let pm_c_az = 180 + phu_c_az
let pm_c_ass = 180 + phu_c_ass
let pm_diff_az_deg = 0.5*(pm_d_az + pm_d_ass - abs(pm_d_az - pm_d_ass))
let pm_diff_x1_deg = 180 + phu_d_x1
let pm_diff_x4_deg = 180 + phu_d_x4
let pm_cm_az_deg = 0.5*(pm_c_az + pm_c_ass - abs(pm_c_az - pm_c_ass))
let pm_cm_x1_deg = 180 + phu_c_x1
let pm_cm_x4_deg = 180 + phu_c_x4
let pm_diff_worse = 0.5*(pm_diff_x1_deg + pm_diff_x4_deg - abs(pm_diff_x1_deg - pm_diff_x4_deg))
let pm_diff_deg = 0.5*(pm_diff_az_deg + pm_diff_worse - abs(pm_diff_az_deg - pm_diff_worse))
let pm_cm_worse = 0.5*(pm_cm_x1_deg + pm_cm_x4_deg - abs(pm_cm_x1_deg - pm_cm_x4_deg))
let pm_cm_deg = 0.5*(pm_cm_az_deg + pm_cm_worse - abs(pm_cm_az_deg - pm_cm_worse))
let ugf_x4_mhz = ugf_d_x4/1e6
* the auto-zero loop closes the ota directly on itself, so its low-frequency loop gain is A0
let a0_db = db(t_d_az[0])
print pm_diff_deg pm_cm_deg
print pm_diff_az_deg pm_diff_x1_deg pm_diff_x4_deg
print pm_cm_az_deg pm_cm_x1_deg pm_cm_x4_deg
print a0_db ugf_x4_mhz
rusage time
.endc
.end
