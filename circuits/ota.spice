.subckt ota INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDDH VSS
* INPUT PAIR
* wide for gm near the weak-inversion limit at 0.75 uA, the offset is auto-zeroed
xinp FOLDN INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=2
xinn FOLDP INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=2

* TAIL
* Two thirds of the tail hangs on CMC, which adds its gm to the common-mode loop. The fixed
* third keeps the pair biased while CMC is still low at power-up.
xtail TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u
xtailcm TAIL CMC VSS VSS sg13_hv_nmos w=12u l=1u ng=6

* PMOS SOURCES
* 1u fingers, as in the bias mirror, to keep narrow-width effects out of the current ratio
xsourcen FOLDN VBP VDDH VDDH sg13_hv_pmos w=6u l=4u ng=6
xsourcep FOLDP VBP VDDH VDDH sg13_hv_pmos w=6u l=4u ng=6
* cascodes at l=1u for output resistance with little capacitance on the fold nodes
xpcasn OUTN VBPC FOLDN VDDH sg13_hv_pmos w=3u l=1u
xpcasp OUTP VBPC FOLDP VDDH sg13_hv_pmos w=3u l=1u

* NMOS SINKS
* weak inversion at the tail's current density, so CMC sees the most gm for its gate area
xncasn OUTN VBNC SINKN VSS sg13_hv_nmos w=3u l=1u
xncasp OUTP VBNC SINKP VSS sg13_hv_nmos w=3u l=1u
xsinkn SINKN CMC VSS VSS sg13_hv_nmos w=8u l=1u ng=4
xsinkp SINKP CMC VSS VSS sg13_hv_nmos w=8u l=1u ng=4
.ends ota
