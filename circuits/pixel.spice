.subckt pixel PD COL RS VDDH VSS
* source follower, 0.6/0.6 um as in a 3T pitch, long enough to keep 1/f and Vt spread moderate
xsf VDDH PD mid VSS sg13_hv_nmos w=0.6u l=0.6u
* row select on the source side, W/L = 4 keeps its drop near 5 mV at 3 uA (8.5 mV at ss_hot)
xsel mid RS COL VSS sg13_hv_nmos w=2u l=0.5u
* follower source to row select, 1 um of Metal1
xwire mid VSS cparasitic c=0.3f
.ends pixel
