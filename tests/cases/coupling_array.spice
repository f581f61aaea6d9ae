* core_array, extracted by Magic
.subckt core_array COL0 COL1 COL2 VDDH VSS
Cw0 xcol0_xcds_crst_col xcol1_xcds_crst_col 1.6e-15
Cw1 xcol1_xcds_crst_col xcol2_xcds_crst_col 1.2e-15
Cw2 xcol0_xcds_csig_col xcol1_xcds_csig_col 1e-15
Cw3 xcol2_xcds_csig_col xcol1_xcds_csig_col 1e-15
Cw4 xcol0_inn xcol1_inp 6e-16
Cw5 xcol1_inn xcol2_inp 4e-16
Cw6 xcol0_inp xcol1_inp 1.1e-15
Cw7 xcol1_inn xcol2_inn 1.1e-15
Cw8 xcol2_inn xcol1_xcds_crst_col 1e-16
Cw9 xcol0_xcds_crst_col xcol2_xcds_crst_col 5e-17
Cw10 xcol0_inn VSS 1e-15
Cw11 xcol0_xcds_crst_col xcol0_inn 2e-15
.ends core_array
