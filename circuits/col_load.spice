.subckt col_load COL VBN VBNC VSS
* 12 units of the bias reference (0.25 uA per um at l=4u), 3 uA
xcas COL VBNC MID VSS sg13_hv_nmos w=12u l=1u ng=2
xsink MID VBN VSS VSS sg13_hv_nmos w=12u l=4u ng=2
.ends col_load
