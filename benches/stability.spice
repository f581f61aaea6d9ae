Amplifier loop gain and phase margin in auto-zero, x1 and x4, differential and common-mode loops

.param az=1 g1=0 sample=0

* The CMFB switched capacitors and the column-side plates float with no DC path but switch
* leakage, which stops the operating point. 10 Gohm from every node gives them a level. It is
* open above 100 Hz and lowers the printed A0 by under 1 dB, which errs on the safe side.
.option rshunt=1e10

* LOOP CELL
* The loop is opened at the ota outputs by double injection, a series voltage source in
* the copy with vinj=1 and a shunt current source in the copy with vinj=0. phase=180 drives
* the two sides in antisymmetry (differential loop), phase=0 in symmetry (common-mode loop).
.subckt loop VDDH vinj=1 phase=180

* reference and bias
iref VDDH iref 0.5u
xbias iref vbn vbnc vbp vbpc vbcm vbnl vbncl VDDH 0 bias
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
* core_open is the core with the amplifier's output cascodes moved onto AOUTP and AOUTN, the
* break point of the loop. Everything else in the core, its wiring included, stays as it is.
xcore column outp outn vcm vbn vbnc vbp vbpc vbcm sample sampleb sample sampleb xfer xferb
+ az azb g1 g1b cm1 cm1b cm2 cm2b VDDH 0 drivep driven core_open

* column line, the follower's output resistance and the line capacitance
vcolumn columnlevel 0 1.2
rcolumn columnlevel column 20k
xwire_col column 0 cparasitic c=1p

* next stage and wire loads as in the column
cnextp outp 0 200f
cnextn outn 0 200f
xwire_outp outp 0 cparasitic c=20f
xwire_outn outn 0 cparasitic c=20f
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
lcmc xcore.cmc cmcdc 1e12
* The summing nodes keep the charge of the last auto-zero, where each sat on the opposite output.
lsump xcore.inp driven 1e12
lsumn xcore.inn drivep 1e12
.ends loop

vsupply vddh 0 {vdd}

xdv vddh loop vinj=1 phase=180
xdi vddh loop vinj=0 phase=180
xcv vddh loop vinj=1 phase=0
xci vddh loop vinj=0 phase=0

.control
* CONFIGURATIONS
* One run each, because the operating point of all sixteen copies at once does not converge.
* azs is auto-zero with both sampling capacitors on the column (clocks 5 to 45), az the
* same with them floating (clocks 1 to 4), the lightest load on the outputs. azs1 is azs with
* Cf1 selected, the heaviest common-mode load and the slowest common-mode loop.
set azlist = ( 1 1 1 0 0 )
set g1list = ( 0 0 1 1 0 )
set samplelist = ( 0 1 1 0 0 )
let run = 0
foreach cfg az azs azs1 x1 x4
  let run = run + 1
  alterparam az = $azlist[$&run]
  alterparam g1 = $g1list[$&run]
  alterparam sample = $samplelist[$&run]
  reset
  ac dec 40 1 1g

* LOOP GAINS
* T = (Tv Ti - 1)/(Tv + Ti + 2) on the differential or common-mode sums of both sides
  let tv = (v(xdv.driven) - v(xdv.drivep))/(v(xdv.outp) - v(xdv.outn))
  let ix = i(v.xdi.vxn) - i(v.xdi.vxp)
  let ti = (2 - ix)/ix
  let td = (tv*ti - 1)/(tv + ti + 2)
  let tv = (0 - v(xcv.drivep) - v(xcv.driven))/(v(xcv.outp) + v(xcv.outn))
  let ix = 0 - i(v.xci.vxp) - i(v.xci.vxn)
  let ti = (2 - ix)/ix
  let tc = (tv*ti - 1)/(tv + ti + 2)

* CROSSINGS
* A failed meas leaves its vector as it was, so each starts from an impossible value.
  let magd = mag(td)
  let phd = cph(td)*180/pi
  let magc = mag(tc)
  let phc = cph(tc)*180/pi
  let ugfd = -1e6
  let phud = -999
  let ugfc = -1e6
  let phuc = -999
  meas ac ugfd when magd=1 fall=1
  meas ac phud find phd when magd=1 fall=1
  meas ac ugfc when magc=1 fall=1
  meas ac phuc find phc when magc=1 fall=1
  set pmd_{$cfg} = "$&phud"
  set pmc_{$cfg} = "$&phuc"
  set ugfd_{$cfg} = "$&ugfd"
  set ugfc_{$cfg} = "$&ugfc"
  let lowest = magd[0]
  set a0_{$cfg} = "$&lowest"
end

* FIGURES
let pmd_az = 180 + $pmd_az
let pmd_azs = 180 + $pmd_azs
let pmd_azs1 = 180 + $pmd_azs1
let pmc_az = 180 + $pmc_az
let pmc_azs = 180 + $pmc_azs
let pmc_azs1 = 180 + $pmc_azs1
let pm_diff_az_deg = 0.5*(pmd_az + pmd_azs - abs(pmd_az - pmd_azs))
let pm_diff_az_deg = 0.5*(pm_diff_az_deg + pmd_azs1 - abs(pm_diff_az_deg - pmd_azs1))
let pm_diff_x1_deg = 180 + $pmd_x1
let pm_diff_x4_deg = 180 + $pmd_x4
let pm_cm_az_deg = 0.5*(pmc_az + pmc_azs - abs(pmc_az - pmc_azs))
let pm_cm_az_deg = 0.5*(pm_cm_az_deg + pmc_azs1 - abs(pm_cm_az_deg - pmc_azs1))
let pm_cm_x1_deg = 180 + $pmc_x1
let pm_cm_x4_deg = 180 + $pmc_x4
let worse = 0.5*(pm_diff_x1_deg + pm_diff_x4_deg - abs(pm_diff_x1_deg - pm_diff_x4_deg))
let pm_diff_deg = 0.5*(pm_diff_az_deg + worse - abs(pm_diff_az_deg - worse))
let worse = 0.5*(pm_cm_x1_deg + pm_cm_x4_deg - abs(pm_cm_x1_deg - pm_cm_x4_deg))
let pm_cm_deg = 0.5*(pm_cm_az_deg + worse - abs(pm_cm_az_deg - worse))
let ugf_x4_mhz = $ugfd_x4/1e6
* common-mode settling time constant in auto-zero, 1/(2 pi fu) of the single-pole loop at its slowest
let ugf_cm_az_mhz = $ugfc_azs1/1e6
let tau_cm_ns = 1e3/(2*pi*ugf_cm_az_mhz)
* the auto-zero loop closes the ota on itself, so its loop gain at 1 Hz is A0
let a0_db = db($a0_az)
print pm_diff_deg pm_cm_deg
print pm_diff_az_deg pm_diff_x1_deg pm_diff_x4_deg
print pm_cm_az_deg pm_cm_x1_deg pm_cm_x4_deg
print a0_db ugf_x4_mhz
print ugf_cm_az_mhz tau_cm_ns
* transfer and auto-zero bandwidths for the model
let ugf_x1_mhz = $ugfd_x1/1e6
let ugf_az_mhz = $ugfd_azs/1e6
print ugf_x1_mhz ugf_az_mhz

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
print cpu_s
.endc
.end
