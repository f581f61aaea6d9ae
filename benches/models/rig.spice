.subckt readout_rig COL OUTP OUTN SRST SSIG AZ XFER CM1 CM2 G1 VCM VDDL VDDH VSS
* reference current from the sensor's bias generator, sunk by the column's mirror
iref VDDH IREF 0.5u
xcol COL OUTP OUTN VCM IREF SRST SSIG AZ XFER CM1 CM2 G1 VDDL VDDH VSS column

* NEXT STAGE
* comparator input of the single-slope converter, 200 fF a side
xloadp OUTP VSS cap_cmim w=11.4u l=11.4u
xloadn OUTN VSS cap_cmim w=11.4u l=11.4u
.ends readout_rig
