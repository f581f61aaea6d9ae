.subckt ota INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDDH VSS
* INPUT PAIR
* wide for gm near the weak-inversion limit at 0.75 uA, offset is auto-zeroed
xinp FOLDN INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=2
xinn FOLDP INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=2
xtail TAIL VBN VSS VSS sg13_hv_nmos w=6u l=4u ng=2

* PMOS SOURCES
* 1.5 uA each, long for low gm and noise against the input pair
xsourcen FOLDN VBP VDDH VDDH sg13_hv_pmos w=6u l=4u ng=2
xsourcep FOLDP VBP VDDH VDDH sg13_hv_pmos w=6u l=4u ng=2
xpcasn OUTN VBPC FOLDN VDDH sg13_hv_pmos w=3u l=1u
xpcasp OUTP VBPC FOLDP VDDH sg13_hv_pmos w=3u l=1u

* NMOS SINKS
* 0.75 uA each, gates driven by the common-mode feedback
xncasn OUTN VBNC SINKN VSS sg13_hv_nmos w=3u l=1u
xncasp OUTP VBNC SINKP VSS sg13_hv_nmos w=3u l=1u
xsinkn SINKN CMC VSS VSS sg13_hv_nmos w=3u l=4u
xsinkp SINKP CMC VSS VSS sg13_hv_nmos w=3u l=4u
.ends ota
