.subckt column COL OUTP OUTN VCM IREF SRST SSIG AZ XFER CM1 CM2 G1 VDDL VDDH VSS
* BIAS AND COLUMN LOAD
xbias IREF vbn vbnc vbp vbpc vbcm VDDH VSS bias
xload COL vbn vbnc VSS col_load

* SAMPLING AND AMPLIFIER
xcore COL OUTP OUTN VCM vbn vbnc vbp vbpc vbcm srst_h srst_hb ssig_h ssig_hb xfer_h xfer_hb
+ az_h az_hb g1_h g1_hb cm1_h cm1_hb cm2_h cm2_hb VDDH VSS core

* SWITCH GATE LEVEL SHIFTERS
xls_srst SRST srst_h srst_hb VDDL VDDH VSS level_shifter
xls_ssig SSIG ssig_h ssig_hb VDDL VDDH VSS level_shifter
xls_xfer XFER xfer_h xfer_hb VDDL VDDH VSS level_shifter
xls_az AZ az_h az_hb VDDL VDDH VSS level_shifter
xls_cm1 CM1 cm1_h cm1_hb VDDL VDDH VSS level_shifter
xls_cm2 CM2 cm2_h cm2_hb VDDL VDDH VSS level_shifter
xls_g1 G1 g1_h g1_hb VDDL VDDH VSS level_shifter

* ESTIMATED WIRE LOADS
* column line of a 480-row array at a 10 um pixel pitch, 4.8 mm of Metal2 with the unselected pixels' junctions
xwire_col COL VSS cparasitic c=1p
* bias lines along the 200 um column height
xwire_vbn vbn VSS cparasitic c=20f
xwire_vbp vbp VSS cparasitic c=20f
* outputs to the converter, 200 um of Metal3
xwire_outp OUTP VSS cparasitic c=20f
xwire_outn OUTN VSS cparasitic c=20f
.ends column
