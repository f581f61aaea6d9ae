.subckt feedback INP INN OUTP OUTN AZ AZB G1 G1B VCM VDDH VSS
* AUTO-ZERO
xazp INP OUTN AZ AZB VDDH VSS tgate
xazn INN OUTP AZ AZB VDDH VSS tgate

* CF4
* one unit (about 103 fF), Cs*A_sf/4 for x4 from the pixel node once the drawn wiring on the
* summing nodes is added, top plate on the summing node. 6.5 by 10.45 um instead of an 8.25 um
* square keeps the plates 1.85 um and a shield from the cell edge, away from the next column.
xcf4p INP PLATEP cap_cmim w=6.5u l=10.45u
xcf4n INN PLATEN cap_cmim w=6.5u l=10.45u
* The hold opens on AZB, which the level shifter raises about 1 ns before AZ falls, and the return
* NMOS waits for an inverter on AZ. Tgates on AZ and AZB let hold and return overlap while auto-zero
* was still closed, which stored part of the amplifier offset on Cf.
* minimum-size inverter, it only has to switch two tgate NMOS gates after AZ
xdelayn AZDELAYED AZ VSS VSS sg13_hv_nmos w=1u l=0.45u
xdelayp AZDELAYED AZ VDDH VDDH sg13_hv_pmos w=2u l=0.4u
xreturnp PLATEP OUTN AZDELAYED AZ VDDH VSS tgate
xreturnn PLATEN OUTP AZDELAYED AZ VDDH VSS tgate
* plates held at VCM during auto-zero, so Cf stores the offset as well; the PMOS is the
* tgate's own size and passes 1.65 V at every corner
xholdp PLATEP AZB VCM VDDH sg13_hv_pmos w=1.5u l=0.4u
xholdn PLATEN AZB VCM VDDH sg13_hv_pmos w=1.5u l=0.4u

* CF1
* three units a side, Cf4 + Cf1 = Cs*A_sf for x1
xcf1p1 X1INP X1PLATEP cap_cmim w=6.5u l=10.45u
xcf1p2 X1INP X1PLATEP cap_cmim w=6.5u l=10.45u
xcf1p3 X1INP X1PLATEP cap_cmim w=6.5u l=10.45u
xcf1n1 X1INN X1PLATEN cap_cmim w=6.5u l=10.45u
xcf1n2 X1INN X1PLATEN cap_cmim w=6.5u l=10.45u
xcf1n3 X1INN X1PLATEN cap_cmim w=6.5u l=10.45u

* GAIN SELECT
* x1 joins Cf1 to Cf4, x4 parks both plates of Cf1 at VCM
xg1inp X1INP INP G1 G1B VDDH VSS tgate
xg1inn X1INN INN G1 G1B VDDH VSS tgate
xg1platep X1PLATEP PLATEP G1 G1B VDDH VSS tgate
xg1platen X1PLATEN PLATEN G1 G1B VDDH VSS tgate
xg4inp X1INP VCM G1B G1 VDDH VSS tgate
xg4inn X1INN VCM G1B G1 VDDH VSS tgate
xg4platep X1PLATEP VCM G1B G1 VDDH VSS tgate
xg4platen X1PLATEN VCM G1B G1 VDDH VSS tgate
.ends feedback
