.subckt core COL OUTP OUTN VCM VBN VBNC VBP VBPC VBCM SRST SRSTB SSIG SSIGB XFER XFERB AZ AZB G1 G1B CM1 CM1B CM2 CM2B VDDH VSS
xcds COL inp inn SRST SRSTB SSIG SSIGB XFER XFERB VDDH VSS cds_pair
xfb inp inn OUTP OUTN AZ AZB G1 G1B VCM VDDH VSS feedback
xota inp inn OUTP OUTN cmc VBN VBNC VBP VBPC VDDH VSS ota
xcmfb OUTP OUTN cmc VCM VBCM CM1 CM1B CM2 CM2B VDDH VSS cmfb
.ends core
