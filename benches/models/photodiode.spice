.subckt photodiode PD PRSTB VRST VDDH VSS params: iph=0 tstart=0 tstop=0 tr=10n
* The junction's 10 fF is a MIM, which leaks nothing, and the dark current is a source of its
* own. An off hv NMOS drain stood in before and leaked up to 7 mV/us at ff and 85 C.
xjunction PD VSS cap_cmim w=2.5u l=2.5u
* dark current of a 10 um 3T pixel, 10 fA at 85 C, doubling every 7 C
bdark PD VSS i = 10f*pow(2, (temper - 85)/7)
* hard reset to VRST, PMOS so that PD reaches VRST with no threshold drop
xreset PD PRSTB VRST VDDH sg13_hv_pmos w=0.5u l=0.4u
* photocurrent, a trapezoid in time so that each pixel collects a known charge
iphoto PD VSS pwl(0 0 {tstart} 0 {tstart+tr} {iph} {tstop} {iph} {tstop+tr} 0)
.ends photodiode
