.subckt cds_pair COL INP INN SRST SRSTB SSIG SSIGB XFER XFERB VDDH VSS
* SAMPLING CAPACITORS
* Cs = 500 fF each, sized for kT/C in the read-noise budget; bottom plate on the column side,
* so its substrate parasitic is driven by the column and never loads the summing node
xcrst INN crst_col cap_cmim w=18.2u l=18.2u
xcsig INP csig_col cap_cmim w=18.2u l=18.2u

* SWITCHES
xsrst COL crst_col SRST SRSTB VDDH VSS tgate
xssig COL csig_col SSIG SSIGB VDDH VSS tgate
* crowbar, both plates move by half the step in opposite directions
xxfer crst_col csig_col XFER XFERB VDDH VSS tgate

* ESTIMATED WIRE LOADS
* Cp, the coupling between the two column-side routes, 0.5 % of Cs
xcp crst_col csig_col cparasitic c=2.5f
* Metal5 bottom plate to substrate, 330 um2, plus the switch route
xbp_rst crst_col VSS cparasitic c=4f
xbp_sig csig_col VSS cparasitic c=4f
* top-plate route to the amplifier input
xtp_rst INN VSS cparasitic c=1.5f
xtp_sig INP VSS cparasitic c=1.5f
.ends cds_pair
