.subckt cmfb OUTP OUTN CMC VCM VBCM CM1 CM1B CM2 CM2B VDDH VSS
* HOLD CAPACITORS
* about 50 fF each
xholdp CMC OUTP cap_cmim w=5.7u l=5.7u
xholdn CMC OUTN cap_cmim w=5.7u l=5.7u

* SWITCHED CAPACITORS
* about 15 fF each, small against the 0.37 pF output load to keep the refresh kick small
xswp SWBP SWTP cap_cmim w=3.1u l=3.1u
xswn SWBN SWTN cap_cmim w=3.1u l=3.1u

* PHASE CM1, CHARGE TO VCM - VBCM
xs1tp SWTP VCM CM1 CM1B VDDH VSS tgate
xs1bp SWBP VBCM CM1 CM1B VDDH VSS tgate
xs1tn SWTN VCM CM1 CM1B VDDH VSS tgate
xs1bn SWBN VBCM CM1 CM1B VDDH VSS tgate

* PHASE CM2, IN PARALLEL WITH THE HOLD CAPACITORS
xs2tp SWTP OUTP CM2 CM2B VDDH VSS tgate
xs2bp SWBP CMC CM2 CM2B VDDH VSS tgate
xs2tn SWTN OUTN CM2 CM2B VDDH VSS tgate
xs2bn SWBN CMC CM2 CM2B VDDH VSS tgate
.ends cmfb
