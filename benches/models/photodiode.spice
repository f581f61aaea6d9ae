.subckt photodiode PD PRSTB VRST VDDH VSS params: iph=0 tstart=0 tstop=0 tr=10n
* n+/p-substrate junction of an off hv NMOS drain, 10 fF at 2.3 V reverse bias; long L keeps the
* channel leakage at 6 pA at 85 C. The kit's dantenna model leaks 0.2 nA at 27 C for the same size.
xjunction PD VSS VSS VSS sg13_hv_nmos w=25u l=2u ng=2
* hard reset to VRST, PMOS so that PD reaches VRST with no threshold drop
xreset PD PRSTB VRST VDDH sg13_hv_pmos w=0.5u l=0.4u
* photocurrent, a trapezoid in time so that each pixel collects a known charge
iphoto PD VSS pwl(0 0 {tstart} 0 {tstart+tr} {iph} {tstop} {iph} {tstop+tr} 0)
.ends photodiode
