.subckt bias IREF VBN VBNC VBP VBPC VBCM VBNL VBNCL VDDH VSS
* REFERENCE
* cascoded diode, 0.25 uA per um of width at l=4u
xrefcas IREF VBNC REFMID VSS sg13_hv_nmos w=2u l=1u
xref REFMID IREF VSS VSS sg13_hv_nmos w=2u l=4u
* short silicided link, VBN leaves the diode as a line of its own for the layout
xlink IREF VBN VSS rsil w=1u l=0.5u

* PMOS CASCODE GATE
* one 0.25 uA unit, a plain sink so that this branch starts from VBN alone
xpcsink VBPC VBN VSS VSS sg13_hv_nmos w=1u l=4u
* long device in strong inversion, about 0.4 V across the PMOS sources
xpcdiode VBPC VBPC VDDH VDDH sg13_hv_pmos w=0.5u l=12u

* NMOS CASCODE GATE
* copy of the PMOS cascode diode
xnccopy VBNC VBPC VDDH VDDH sg13_hv_pmos w=0.5u l=12u
* long device in strong inversion, about 0.3 V across the NMOS sinks
xncdiode VBNC VBNC VSS VSS sg13_hv_nmos w=0.5u l=14u

* PMOS SOURCE GATE
* Three 0.25 uA units of the reference into a PMOS diode of three 1 um fingers, as in the ota
* sources. An amplifier recovering from the rail kicks VBP through the sources' gates, and at one
* unit its 1 pF settled with a time constant near 0.7 us, so the row after an overexposed row
* read the tail between its two samples.
xpsinkcas VBP VBNC PSINKS VSS sg13_hv_nmos w=3u l=1u ng=3
xpsink PSINKS VBN VSS VSS sg13_hv_nmos w=3u l=4u ng=3
xpdiodecas VBP VBPC PDIODEM VDDH sg13_hv_pmos w=3u l=1u ng=3
xpdiode PDIODEM VBP VDDH VDDH sg13_hv_pmos w=3u l=4u ng=3

* COMMON-MODE GATE
* Replica of the ota's CMC devices at their current density. A source unit (a sixth of the ota's)
* feeds a diode as wide as the sink and half the CMC tail, scaled by 0.244/1.21 uA, so CMC settles near VBCM.
xcmsource CMSRC VBP VDDH VDDH sg13_hv_pmos w=1u l=4u
xcmsourcecas VBCM VBPC CMSRC VDDH sg13_hv_pmos w=1u l=1u
xcmdiodecas VBCM VBNC CMMID VSS sg13_hv_nmos w=1u l=1u
xcmdiode CMMID VBCM VSS VSS sg13_hv_nmos w=2.8u l=1u

* COLUMN LOAD GATES
* The load has lines of its own, so that the column's step at row start, coupled through the
* load's gates, stays off the amplifier's lines. They are taken from VBN through a PMOS mirror,
* because a feed from VBP carried the amplifier's common-mode kicks into the load current.
* four 0.25 uA units, 1 uA; at a quarter of that the mirror noise took the read noise past 400 uV
xlsinkcas LPG VBNC LSINKS VSS sg13_hv_nmos w=4u l=1u ng=2
xlsinkref LSINKS VBN VSS VSS sg13_hv_nmos w=4u l=4u ng=2
* long PMOS pair at a low gm/Id for less noise; its gate node has no decoupling and follows VBN
xldiode LPG LPG VDDH VDDH sg13_hv_pmos w=4u l=12u ng=4
xlsource VBNL LPG VDDH VDDH sg13_hv_pmos w=4u l=12u ng=4
* twice the reference's cascoded diode, so the load mirrors it 1:3
xlcas VBNL VBNCL LMID VSS sg13_hv_nmos w=4u l=1u ng=2
xlsink LMID VBNL VSS VSS sg13_hv_nmos w=4u l=4u ng=2
* a quarter of the PMOS diode, 0.25 uA, into a copy of xncdiode
xlnccopy VBNCL LPG VDDH VDDH sg13_hv_pmos w=1u l=12u
xlncdiode VBNCL VBNCL VSS VSS sg13_hv_nmos w=0.5u l=14u

* DECOUPLING
* Each line is bypassed to the rail its gates are referred to, 1 pF or more on the source and
* sink gates and 200 fF on the cascode gates. Most branches carry a quarter of a microamp, and
* without these their thermal noise reaches the summing nodes as common mode over several MHz. The
* second 500 fF unit on VBP is for read-noise margin on the drawn core. The bias lines
* then take several microseconds to settle after power-up, which the CMFB preset through the
* first two rows covers.
* VBN takes four units. The faster VBP line passes more of VBN's noise to the ota sources, and
* with two units the read noise rose from 365 to 379 uV at ff_cold and 85 C.
xdecapvbn1 VBN VSS cap_cmim w=18.2u l=18.2u
xdecapvbn2 VBN VSS cap_cmim w=18.2u l=18.2u
xdecapvbn3 VBN VSS cap_cmim w=18.2u l=18.2u
xdecapvbn4 VBN VSS cap_cmim w=18.2u l=18.2u
xdecapvbnc VBNC VSS cap_cmim w=11.5u l=11.5u
xdecapvbp1 VDDH VBP cap_cmim w=18.2u l=18.2u
xdecapvbp2 VDDH VBP cap_cmim w=18.2u l=18.2u
xdecapvbpc VDDH VBPC cap_cmim w=11.5u l=11.5u
* VBNL takes 2 pF, which keeps the mirror's thermal noise near 1 MHz out of the samples. Its
* row-start kick is then 1.6 mV and within 0.05 mV by clock 10 (ss_hot). VBNCL takes 200 fF.
xdecapvbnl1 VBNL VSS cap_cmim w=18.2u l=18.2u
xdecapvbnl2 VBNL VSS cap_cmim w=18.2u l=18.2u
xdecapvbnl3 VBNL VSS cap_cmim w=18.2u l=18.2u
xdecapvbnl4 VBNL VSS cap_cmim w=18.2u l=18.2u
xdecapvbncl VBNCL VSS cap_cmim w=11.5u l=11.5u
.ends bias
