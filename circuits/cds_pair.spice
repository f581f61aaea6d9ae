.subckt cds_pair COL INP INN SRST SRSTB SSIG SSIGB XFER XFERB VDDH VSS
* SAMPLING CAPACITORS
* Cs = 500 fF each, sized for kT/C in the read-noise budget; bottom plate on the column side,
* so its substrate parasitic is driven by the column and never loads the summing node. 15 by
* 22.07 um instead of square keeps the plates 1.9 um and a shield from each cell edge, which
* holds the coupling to the next column's plates down.
xcrst INN crst_col cap_cmim w=15u l=22.07u
xcsig INP csig_col cap_cmim w=15u l=22.07u

* SWITCHES
xsrst COL crst_col SRST SRSTB VDDH VSS tgate
xssig COL csig_col SSIG SSIGB VDDH VSS tgate
* crowbar, both plates move by half the step in opposite directions
xxfer crst_col csig_col XFER XFERB VDDH VSS tgate
.ends cds_pair
