* A core cut down to the capacitors that the model reads, with round values.
.subckt core COL OUTP OUTN VCM
X1 inp xcds_csig_col cap_cmim l=18.2u w=18.2u
X2 inn xcds_crst_col cap_cmim l=18.2u w=18.2u
X3 inp xfb_platep cap_cmim l=8.23u w=8.23u
X4 inn xfb_platen cap_cmim l=8.23u w=8.23u
X5 xfb_x1inp xfb_x1platep cap_cmim l=8.23u w=8.23u
X6 xfb_x1inp xfb_x1platep cap_cmim l=8.23u w=8.23u
X7 xfb_x1inp xfb_x1platep cap_cmim l=8.23u w=8.23u
X8 xfb_x1inn xfb_x1platen cap_cmim l=8.23u w=8.23u
X9 xfb_x1inn xfb_x1platen cap_cmim l=8.23u w=8.23u
X10 xfb_x1inn xfb_x1platen cap_cmim l=8.23u w=8.23u
C1 xcds_crst_col xcds_csig_col 0.8f
C2 inp xcds_csig_col 1f
C3 xcds_crst_col inn 1f
C4 OUTN inp 2f
C5 inn OUTP 2f
C6 inp xfb_x1platep 0.5f
C7 xfb_x1platen inn 0.5f
C8 VSS inp 20f
C9 inp xfb_x1inp 3f
C10 VSS inn 20f
C11 inn xfb_x1inn 3f
C12 xcds_crst_col inp 0.4f
C13 inn xcds_csig_col 0.45f
C14 COL xcds_crst_col 0.9f
C15 xcds_csig_col COL 0.85f
C16 inp OUTP 0.1f
C17 OUTN inn 0.1f
C18 VSS xcds_crst_col 10f
.ends core
