.subckt tgate A B EN ENB VDDH VSS
* hv devices, minimum length keeps charge injection low, 1.5:1 for on-resistance balance near mid-rail
xn A EN B VSS sg13_hv_nmos w=1u l=0.45u ng=1
xp A ENB B VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
.ends tgate
