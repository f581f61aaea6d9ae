.subckt col_load COL VBN VBNC VSS
* 12 units of the bias reference (0.25 uA per um at l=4u), 3 uA; 2 um fingers as in the reference
xcas COL VBNC MID VSS sg13_hv_nmos w=12u l=1u ng=6
xsink MID VBN VSS VSS sg13_hv_nmos w=12u l=4u ng=6
.ends col_load
