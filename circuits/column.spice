.subckt column COL OUTP OUTN VCM IREF SRST SSIG AZ XFER CM1 CM2 G1 VDDL VDDH VSS
xdrive COL OUTP OUTN IREF SRST SSIG AZ XFER CM1 CM2 G1 vbn vbnc vbp vbpc vbcm srst_h srst_hb
+ ssig_h ssig_hb xfer_h xfer_hb az_h az_hb g1_h g1_hb cm1_h cm1_hb cm2_h cm2_hb VDDL VDDH VSS column_drive
xcore COL OUTP OUTN VCM vbn vbnc vbp vbpc vbcm srst_h srst_hb ssig_h ssig_hb xfer_h xfer_hb
+ az_h az_hb g1_h g1_hb cm1_h cm1_hb cm2_h cm2_hb VDDH VSS core
.ends column

* COLUMN AROUND THE CORE
* Bias, column load and switch-gate level shifters of one column, with its wire loads. The
* crosstalk testbench places three of these around the drawn array of three cores.
.subckt column_drive COL OUTP OUTN IREF SRST SSIG AZ XFER CM1 CM2 G1 VBN VBNC VBP VBPC VBCM
+ SRST_H SRST_HB SSIG_H SSIG_HB XFER_H XFER_HB AZ_H AZ_HB G1_H G1_HB CM1_H CM1_HB CM2_H CM2_HB VDDL VDDH VSS
xbiasing COL IREF VBN VBNC VBP VBPC VBCM VDDH VSS column_bias
xshifting SRST SSIG AZ XFER CM1 CM2 G1 SRST_H SRST_HB SSIG_H SSIG_HB XFER_H XFER_HB AZ_H AZ_HB
+ G1_H G1_HB CM1_H CM1_HB CM2_H CM2_HB VDDL VDDH VSS column_shift

* ESTIMATED WIRE LOADS
* column line of a 480-row array at a 10 um pixel pitch, 4.8 mm of Metal2 with the unselected pixels' junctions
xwire_col COL VSS cparasitic c=1p
* bias lines along the 200 um column height
xwire_vbn VBN VSS cparasitic c=20f
xwire_vbp VBP VSS cparasitic c=20f
* outputs to the converter, 200 um of Metal3
xwire_outp OUTP VSS cparasitic c=20f
xwire_outn OUTN VSS cparasitic c=20f
.ends column_drive

* BIAS AND COLUMN LOAD
.subckt column_bias COL IREF VBN VBNC VBP VBPC VBCM VDDH VSS
xbias IREF VBN VBNC VBP VBPC VBCM vbnl vbncl VDDH VSS bias
xload COL vbnl vbncl VSS col_load
.ends column_bias

* SWITCH GATE LEVEL SHIFTERS
.subckt column_shift SRST SSIG AZ XFER CM1 CM2 G1 SRST_H SRST_HB SSIG_H SSIG_HB XFER_H XFER_HB AZ_H AZ_HB
+ G1_H G1_HB CM1_H CM1_HB CM2_H CM2_HB VDDL VDDH VSS
xls_srst SRST SRST_H SRST_HB VDDL VDDH VSS level_shifter
xls_ssig SSIG SSIG_H SSIG_HB VDDL VDDH VSS level_shifter
xls_xfer XFER XFER_H XFER_HB VDDL VDDH VSS level_shifter
xls_az AZ AZ_H AZ_HB VDDL VDDH VSS level_shifter
xls_cm1 CM1 CM1_H CM1_HB VDDL VDDH VSS level_shifter
xls_cm2 CM2 CM2_H CM2_HB VDDL VDDH VSS level_shifter
xls_g1 G1 G1_H G1_HB VDDL VDDH VSS level_shifter
.ends column_shift
