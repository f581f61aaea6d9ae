.subckt photodiode PD PRSTB VRST VDDH VSS params: iph=0 tstart=0 tstop=0 tr=10n step=10
* The junction's 10 fF is a MIM, which leaks nothing, and the dark current and the forward
* clamp are sources of their own. An off hv NMOS drain stood in before and leaked up to
* 7 mV/us at ff and 85 C, and the kit's dantenna 0.2 nA at 0.1 V reverse.
xjunction PD VSS cap_cmim w=2.5u l=2.5u
* dark current of a 10 um 3T pixel, 10 fA at 85 C, doubling every 7 C
bdark PD VSS i = 10f*pow(2, (temper - 85)/7)
* FORWARD CLAMP
* The pixel's n+ to substrate junction, which conducts once light takes PD below VSS. An ideal
* diode law with a 1.2 V bandgap drops 0.70 V at 10 nA and 27 C (0.78 V at -20 C, 0.60 V at
* 85 C), and its reverse current (0.03 fA at 85 C, 2e-5 fA at 27 C) stays far below the dark
* current above. The exponent, PD's depth below VSS in thermal voltages, goes linear above 50
* so that no Newton step overflows.
bdepth depth VSS v = -v(PD, VSS)/(8.617e-5*(temper + 273.15))
bclamp VSS PD i = 2.5*exp(-1.2/(8.617e-5*(temper + 273.15)))
+ * (v(depth, VSS) < 50 ? exp(min(v(depth, VSS), 50)) - 1 : exp(50)*(v(depth, VSS) - 49) - 1)
* hard reset to VRST, PMOS so that PD reaches VRST with no threshold drop
xreset PD PRSTB VRST VDDH sg13_hv_pmos w=0.5u l=0.4u

* EXPOSURE
* light, a trapezoid in time from 0 to 1
vlight light VSS pwl(0 0 {tstart} 0 {tstart+tr} 1 {tstop} 1 {tstop+tr} 0)
* PD level at the start of the exposure, tracked until then and held on a bench capacitor
vtrack track VSS pwl(0 1 {tstart-tr} 1 {tstart} 0)
bstart VSS start i = 1m*v(track)*(v(PD) - v(start))
cstart start VSS 1p
* A pixel given a step is held at its target while the light is on: the current reverses
* within 5 mV of the target, up to iph. A current that only stopped at the target left PD
* 2.6 to 10 mV low, because the column still lagged behind PD and pulled it down through the
* follower's gate as it caught up. The default step is never reached, and PD then collects
* the charge of iph over the exposure.
bphoto PD VSS i = {iph}*v(light)*max(-1, min(1, (v(PD) - v(start) + {step})/5m))
.ends photodiode
