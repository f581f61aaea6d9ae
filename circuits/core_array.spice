.subckt core_array
+ COL0 OUTP0 OUTN0 VBN0 VBNC0 VBP0 VBPC0 VBCM0 SRST0 SRSTB0 SSIG0 SSIGB0 XFER0 XFERB0 AZ0 AZB0 G10 G1B0 CM10 CM1B0 CM20 CM2B0
+ COL1 OUTP1 OUTN1 VBN1 VBNC1 VBP1 VBPC1 VBCM1 SRST1 SRSTB1 SSIG1 SSIGB1 XFER1 XFERB1 AZ1 AZB1 G11 G1B1 CM11 CM1B1 CM21 CM2B1
+ COL2 OUTP2 OUTN2 VBN2 VBNC2 VBP2 VBPC2 VBCM2 SRST2 SRSTB2 SSIG2 SSIGB2 XFER2 XFERB2 AZ2 AZB2 G12 G1B2 CM12 CM1B2 CM22 CM2B2
+ VCM VDDH VSS
xcol0 COL0 OUTP0 OUTN0 VCM VBN0 VBNC0 VBP0 VBPC0 VBCM0 SRST0 SRSTB0 SSIG0 SSIGB0 XFER0 XFERB0 AZ0 AZB0 G10 G1B0 CM10 CM1B0 CM20 CM2B0 VDDH VSS core
xcol1 COL1 OUTP1 OUTN1 VCM VBN1 VBNC1 VBP1 VBPC1 VBCM1 SRST1 SRSTB1 SSIG1 SSIGB1 XFER1 XFERB1 AZ1 AZB1 G11 G1B1 CM11 CM1B1 CM21 CM2B1 VDDH VSS core
xcol2 COL2 OUTP2 OUTN2 VCM VBN2 VBNC2 VBP2 VBPC2 VBCM2 SRST2 SRSTB2 SSIG2 SSIGB2 XFER2 XFERB2 AZ2 AZB2 G12 G1B2 CM12 CM1B2 CM22 CM2B2 VDDH VSS core
.ends core_array
