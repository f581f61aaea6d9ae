noise: read noise at x4 referred to the pixel node, from .noise in four static states

* SUPPLIES AND REFERENCES
vddh vddh 0 {vdd}
vcm vcm_source 0 1.65
rcm vcm_source vcm 1k
* reference current into IREF through a PMOS mirror, so IREF sees a high-impedance source
iref refgate 0 0.5u
xrefdiode refgate refgate vddh vddh sg13_hv_pmos w=2u l=4u
xrefmirror iref refgate vddh vddh sg13_hv_pmos w=2u l=4u
xbias iref vbn vbnc vbp vbpc vbcm vbnl vbncl vddh 0 bias

* PIXEL AND COLUMN LINE
* A source holds PD at the dark level, so the pixel reset kT/C stays out of every term.
vpd pd 0 dc 2.6 ac 1
vrs rs 0 {vdd}
xpix pd col rs vddh 0 pixel
xload col vbnl vbncl 0 col_load
xwire col 0 cparasitic c=1p

* SWITCH STATES
* each k node is 1 for a closed switch, set by alter between the .noise runs
vkssig kssig 0 1
vksrst ksrst 0 1
vkxfer kxfer 0 0
vkaz kaz 0 1
bssig ssig 0 v={vdd}*v(kssig)
bssigb ssigb 0 v={vdd}*(1-v(kssig))
bsrst srst 0 v={vdd}*v(ksrst)
bsrstb srstb 0 v={vdd}*(1-v(ksrst))
bxfer xfer 0 v={vdd}*v(kxfer)
bxferb xferb 0 v={vdd}*(1-v(kxfer))
baz az 0 v={vdd}*v(kaz)
bazb azb 0 v={vdd}*(1-v(kaz))
* x4, and both CMFB phases open, as from clock 8 to the end of the hold
vg1 g1 0 0
vg1b g1b 0 {vdd}
vcm1 cm1 0 0
vcm1b cm1b 0 {vdd}
vcm2 cm2 0 0
vcm2b cm2b 0 {vdd}

* SAMPLING PAIR AND AMPLIFIER
* The nets inside the core are named as in the extracted netlist, which this deck includes.
xcore col outp outn vcm vbn vbnc vbp vbpc vbcm srst srstb ssig ssigb xfer xferb
+ az azb g1 g1b cm1 cm1b cm2 cm2b vddh 0 core
xwire_outp outp 0 cparasitic c=20f
xwire_outn outn 0 cparasitic c=20f
* converter input, 200 fF each side
xnextp outp 0 cap_cmim w=11.4u l=11.4u
xnextn outn 0 cap_cmim w=11.4u l=11.4u

* DC PATHS FOR FLOATING NODES
* Open at every frequency of interest and noiseless. CMC takes the level that the switched
* capacitors give it on average, the summing nodes their hold level.
bcmc cmcdc 0 v=0.5*(v(outp)+v(outn))-v(vcm)+v(vbcm)
lcmc xcore.cmc cmcdc 1e12
lsump xcore.inp outn 1e12
lsumn xcore.inn outp 1e12
* column-side plates once their sampling switch is open
bplate plate 0 v=v(col)
lplatesig xcore.xcds_csig_col plate 1e12
lplaterst xcore.xcds_crst_col plate 1e12
* switched CMFB capacitors, left on the outputs and CMC when CM2 opened at clock 8
lswitchp xcore.xcmfb_swtp outp 1e12
lswitchn xcore.xcmfb_swtn outn 1e12
lswitchb xcore.xcmfb_swb xcore.cmc 1e12

* PROBES
* voltage across each Cf4, for the auto-zero sample
ecfp cfp 0 xcore.inp xcore.xfb_platep 1
ecfn cfn 0 xcore.inn xcore.xfb_platen 1

.control
let t0 = 2.6e-6
let gain = 4
* auto-zero opens at clock 47, the default hold ends at clock 160
let thold = 11.3e-6

* SUPPLIES
* NOISE_SUPPLIES (comma separated, in V) runs the four states at each supply given, and the
* terms of the worst are printed. Without it the corner's own supply is used.
set supplies = ( `env | grep -i "^noise_supplies" | cut -c16- | tr "," " " | grep . || echo corner` )

set worst = -1
set plot = -1
foreach supply $supplies
  strcmp own $supply corner
  if $own <> 0
    alterparam vdd = $supply
  end
  reset
  alter vkssig dc=1
  alter vksrst dc=1
  alter vkxfer dc=0
  alter vkaz dc=1

* STATE A, CSIG SAMPLES THE COLUMN
* The charge on Csig is frozen when s_sig opens, so the output is the voltage across Csig.
* Devices inside the drawn core are renumbered by extraction, so the column terms name only
* the pixel and the load. The sampling switches' own noise goes with the summing-node term,
* under the same weight, and the total is the whole .noise either way.
* Each sample takes half of the double-sampling weight, which keeps white noise whole and
* cancels what the two samples share (bias and load 1/f). The follower 1/f takes the whole weight.
* Above 10 GHz only the gate noise of the kit's models still rises, and no switch edge samples it.
* Each .noise leaves a spectrum plot and an integrated one, so the spectra are every other plot.
  noise v(xcore.xcds_csig_col, xcore.inp) vpd dec 20 1 10g 1
  let next = $plot + 2
  set plot = "$&next"
  setplot noise$plot
  let asf = onoise_spectrum[60] / inoise_spectrum[60]
  let half = 2 * sin(pi * frequency * t0)^2
  let fl = onoise_n.xpix.xsf.nsg13_hv_nmos_flicker^2
  let col = onoise_n.xpix.xsf.nsg13_hv_nmos^2 + onoise_n.xpix.xsel.nsg13_hv_nmos^2
  let col = col + onoise_n.xload.xsink.nsg13_hv_nmos^2 + onoise_n.xload.xcas.nsg13_hv_nmos^2
  let column = integ((col - fl) * half)
  let rest = integ((onoise_spectrum^2 - col) * half)
  let flicker = integ(fl * 2 * half)
  let last = length(frequency) - 1
  let sig2 = column[last]
  let az2 = rest[last]
  let flicker2 = flicker[last]
  set asf = "$&asf"
  set sig2 = "$&sig2"
  set azsig2 = "$&az2"
  set flicker2 = "$&flicker2"

* STATE B, CRST SAMPLES THE COLUMN
  alter vkssig dc=0
  noise v(xcore.xcds_crst_col, xcore.inn) vpd dec 20 1 10g 1
  let next = $plot + 2
  set plot = "$&next"
  setplot noise$plot
  let half = 2 * sin(pi * frequency * t0)^2
  let fl = onoise_n.xpix.xsf.nsg13_hv_nmos_flicker^2
  let col = onoise_n.xpix.xsf.nsg13_hv_nmos^2 + onoise_n.xpix.xsel.nsg13_hv_nmos^2
  let col = col + onoise_n.xload.xsink.nsg13_hv_nmos^2 + onoise_n.xload.xcas.nsg13_hv_nmos^2
  let column = integ((col - fl) * half)
  let rest = integ((onoise_spectrum^2 - col) * half)
  let last = length(frequency) - 1
  let rst2 = column[last]
  let az2 = rest[last]
  set rst2 = "$&rst2"
  set azrst2 = "$&az2"

* STATE C, AUTO-ZERO OPENS
* Both summing nodes and both plates of Cf4 float from here, so its charge is frozen.
* This sample and the held output form a second double sample, and each takes half of its
* weight. Without it the leakage noise of the open switches, which integrates on the floating
* summing nodes for only one row, would be counted down to 1 Hz.
  alter vksrst dc=0
  noise v(cfp, cfn) vpd dec 20 1 10g
  let next = $plot + 2
  set plot = "$&next"
  setplot noise$plot
  let total = integ(onoise_spectrum^2 * 2 * sin(pi * frequency * thold)^2)
  let open2 = total[length(total) - 1]
  set open2 = "$&open2"

* STATE D, HOLD AT X4
  alter vkaz dc=0
  alter vkxfer dc=1
  noise v(outp, outn) vpd dec 20 1 10g
  let next = $plot + 2
  set plot = "$&next"
  setplot noise$plot
  let total = integ(onoise_spectrum^2 * 2 * sin(pi * frequency * thold)^2)
  let hold2 = total[length(total) - 1]

* PIXEL-REFERRED TERMS
  let a_sf = $asf
  let sig_uv = sqrt($sig2) / a_sf * 1e6
  let rst_uv = sqrt($rst2) / a_sf * 1e6
  let flicker_uv = sqrt($flicker2) / a_sf * 1e6
  let az_uv = sqrt(($azsig2 + $azrst2) / a_sf^2 + $open2 / gain^2) * 1e6
  let hold_uv = sqrt(hold2) / gain * 1e6
  let x4_uv = sqrt(sig_uv^2 + rst_uv^2 + flicker_uv^2 + az_uv^2 + hold_uv^2)
  echo "noise terms, supply $supply: a_sf $&a_sf, sig $&sig_uv, rst $&rst_uv, flicker $&flicker_uv, az $&az_uv, hold $&hold_uv, total $&x4_uv uV"
  if x4_uv > $worst
    set worst = "$&x4_uv"
    set figures = ( $&a_sf $&sig_uv $&rst_uv $&flicker_uv $&az_uv $&hold_uv $&x4_uv )
  end
end

* FIGURES
* the terms of the worst supply
let a_sf = $figures[1]
let noise_sig_uv = $figures[2]
let noise_rst_uv = $figures[3]
let noise_flicker_uv = $figures[4]
let noise_az_uv = $figures[5]
let noise_hold_uv = $figures[6]
let noise_x4_uv = $figures[7]
print a_sf
print noise_sig_uv
print noise_rst_uv
print noise_flicker_uv
print noise_az_uv
print noise_hold_uv
print noise_x4_uv

* CPU TIME
* rusage reports wall time in this build, so the process's CPU ticks (100 per second) are read from /proc
set pid = `cut -d" " -f4 /proc/self/stat | xargs -I% cut -d" " -f4 /proc/%/stat`
set user_ticks = `cut -d" " -f14 /proc/$pid/stat`
set system_ticks = `cut -d" " -f15 /proc/$pid/stat`
let cpu_s = ($user_ticks + $system_ticks) / 100
print cpu_s
.endc
.end
