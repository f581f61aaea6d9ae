.subckt readout_rig COL OUTP OUTN RS PRST SSIG SRST XFER AZ VALID GAIN_X4 CONV RST_N CLK VCM VDDL VDDH VSS
* SEQUENCER
* one per sensor: its own 1.2 V supply, so that column power counts only the column's level shifters
vddl_seq vddl_seq VSS {vddl}
xseq CLK RST_N GAIN_X4 CONV RS PRST SRST SSIG AZ XFER CM1 CM2 G1 VALID vddl_seq VSS cds_seq

* COLUMN
* reference current from the sensor's bias generator, sunk by the column's mirror
iref VDDH IREF 0.5u
xcol COL OUTP OUTN VCM IREF SRST SSIG AZ XFER CM1 CM2 G1 VDDL VDDH VSS column

* NEXT STAGE
* input of the single-slope converter's comparator, 200 fF each side
xloadp OUTP VSS cap_cmim w=11.4u l=11.4u
xloadn OUTN VSS cap_cmim w=11.4u l=11.4u
.ends readout_rig
