.subckt feedback INP INN OUTP OUTN AZ AZB G1 G1B VCM VDDH VSS
* Unit capacitor 8.3 x 8.3 um (about 105 fF), so Cf4 = 1 unit and Cf4 + Cf1 = 4 units.
* With Cs = 500 fF and A_sf = 0.84 that gives x4 and x1 from the pixel node.
* The top plate (PLUS) is on the summing node, away from the substrate.

* AUTO-ZERO
xazp INP OUTN AZ AZB VDDH VSS tgate
xazn INN OUTP AZ AZB VDDH VSS tgate

* CF4
xcf4p INP PLATEP cap_cmim w=8.3u l=8.3u
xcf4n INN PLATEN cap_cmim w=8.3u l=8.3u
xreturnp PLATEP OUTN AZB AZ VDDH VSS tgate
xreturnn PLATEN OUTP AZB AZ VDDH VSS tgate
* plates held at VCM during auto-zero, so Cf stores the offset as well
xholdp PLATEP VCM AZ AZB VDDH VSS tgate
xholdn PLATEN VCM AZ AZB VDDH VSS tgate

* CF1, THREE UNITS A SIDE
xcf1p1 X1INP X1PLATEP cap_cmim w=8.3u l=8.3u
xcf1p2 X1INP X1PLATEP cap_cmim w=8.3u l=8.3u
xcf1p3 X1INP X1PLATEP cap_cmim w=8.3u l=8.3u
xcf1n1 X1INN X1PLATEN cap_cmim w=8.3u l=8.3u
xcf1n2 X1INN X1PLATEN cap_cmim w=8.3u l=8.3u
xcf1n3 X1INN X1PLATEN cap_cmim w=8.3u l=8.3u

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
