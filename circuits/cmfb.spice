.subckt cmfb OUTP OUTN CMC VCM VBCM CM1 CM1B CM2 CM2B VDDH VSS
* HOLD CAPACITORS
* about 100 fF each against about 40 fF of gate load on CMC, so the divider keeps over 80 % of the loop gain
xholdp CMC OUTP cap_cmim w=8.2u l=8.2u
xholdn CMC OUTN cap_cmim w=8.2u l=8.2u

* SWITCHED CAPACITORS
* about 50 fF each on one shared CMC-side plate node, which needs a single switch each phase
xswp SWB SWTP cap_cmim w=5.8u l=5.8u
xswn SWB SWTN cap_cmim w=5.8u l=5.8u

* PHASE CM1, CHARGE TO VCM - VBCM
* NMOS only with half-width dummies on the plate side. The charge left on SWB when CM1 falls
* is carried into CMC by the next CM2, and it sets the output common-mode error.
xs1tp SWTP CM1 VCM VSS sg13_hv_nmos w=0.6u l=0.45u
xs1tn SWTN CM1 VCM VSS sg13_hv_nmos w=0.6u l=0.45u
xs1b SWB CM1 VBCM VSS sg13_hv_nmos w=0.6u l=0.45u
xd1tp SWTP CM1B SWTP VSS sg13_hv_nmos w=0.3u l=0.45u
xd1tn SWTN CM1B SWTN VSS sg13_hv_nmos w=0.3u l=0.45u
xd1b SWB CM1B SWB VSS sg13_hv_nmos w=0.3u l=0.45u

* PHASE CM2, IN PARALLEL WITH THE HOLD CAPACITORS
* the output side stays a tgate so that the reset preset works from any output level
xs2tp SWTP OUTP CM2 CM2B VDDH VSS tgate
xs2tn SWTN OUTN CM2 CM2B VDDH VSS tgate
xs2b SWB CM2 CMC VSS sg13_hv_nmos w=0.6u l=0.45u
xd2b CMC CM2B CMC VSS sg13_hv_nmos w=0.3u l=0.45u
.ends cmfb
