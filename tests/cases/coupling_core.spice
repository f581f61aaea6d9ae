* core, extracted by Magic
.subckt core COL OUTP OUTN VCM SRST SRSTB SSIG SSIGB XFER XFERB VDDH VSS
X0 inn xcds_crst_col cap_cmim w=18.2u l=18.2u
X1 COL SRST xcds_crst_col VSS sg13_hv_nmos w=1u l=0.45u
Cw0 xcds_crst_col xcds_csig_col 8e-16
Cw1 inp xcds_crst_col 0.3f
Cw2 xcds_csig_col inn 2e-16
Cw3 COL xcds_crst_col 9e-16
Cw4 xcds_csig_col COL 7e-16
Cw5 xcds_crst_col SRST 6e-17
Cw6 xcds_crst_col SRSTB 4e-17
Cw7 SRST xcds_csig_col 1e-17
Cw8 xcds_csig_col SRSTB
+ 3e-17
Cw9 xcds_crst_col SSIG 2e-17
Cw10 xcds_csig_col SSIGB 5e-17
Cw11 xcds_crst_col XFER 5e-17
Cw12 xcds_crst_col XFERB 5e-17
Cw13 xcds_csig_col XFER 5e-17
Cw14 xcds_csig_col XFERB 5e-17
Cw15 OUTP cmc 1e-15
Cw16 cmc OUTN 3e-15
Cw17 OUTP VSS 4e-15
Cw18 OUTN VSS 4e-15
Cw19 OUTP VDDH 6e-15
Cw20 OUTN VDDH 2e-15
Cw21 OUTN VDDH 5e-16
Cw22 xfb_platep VSS 2.4e-15
Cw23 xfb_platen VSS 1.5e-15
Cw24 xfb_platep VDDH 9e-16
Cw25 xfb_platen VDDH 1.8e-15
Cw26 xfb_x1platep VSS 1.6e-14
Cw27 xfb_x1platen VSS 3.3e-15
Cw28 xfb_x1platep VDDH 7e-16
Cw29 xfb_x1platen VDDH 1.3e-14
Cw30 xfb_x1inp VSS 3.9e-15
Cw31 xfb_x1inn VSS 3.8e-15
Cw32 xfb_x1inp VDDH 9e-16
Cw33 xfb_x1inn VDDH 1e-15
Cw34 inp cmc 6e-16
Cw35 inn cmc 1e-16
Cw36 inp VSS 9.6e-15
Cw37 inn VSS 8.6e-15
Cw38 inp VDDH 1.5e-15
Cw39 inn VDDH 1.9e-15
.ends core
