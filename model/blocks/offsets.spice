offsets: spread of the column level over sixteen pixels of one column, with device mismatch

* SUPPLIES AND BIAS
vddh vddh 0 {vdd}
iref vddh iref 0.5u
xbias iref vbn vbnc vbp vbpc vbcm vbnl vbncl vddh 0 bias
xload col vbnl vbncl 0 col_load
xwire col 0 cparasitic c=1p

* PIXELS
* Every PD sits at the dark level and each pixel is selected for 2 us in turn, after 4 us
* for the bias to start.
vpd pd 0 2.6
.subckt slot PD COL VDDH VSS params: index=0 slot=2u
vrs rs VSS pwl(0 0 {2u+index*slot} 0 {2u+index*slot+2n} {vdd} {2u+(index+1)*slot} {vdd}
+ {2u+(index+1)*slot+2n} 0)
xpix PD COL rs VDDH VSS pixel
.ends slot
xslot1 pd col vddh 0 slot index=1
xslot2 pd col vddh 0 slot index=2
xslot3 pd col vddh 0 slot index=3
xslot4 pd col vddh 0 slot index=4
xslot5 pd col vddh 0 slot index=5
xslot6 pd col vddh 0 slot index=6
xslot7 pd col vddh 0 slot index=7
xslot8 pd col vddh 0 slot index=8
xslot9 pd col vddh 0 slot index=9
xslot10 pd col vddh 0 slot index=10
xslot11 pd col vddh 0 slot index=11
xslot12 pd col vddh 0 slot index=12
xslot13 pd col vddh 0 slot index=13
xslot14 pd col vddh 0 slot index=14
xslot15 pd col vddh 0 slot index=15
xslot16 pd col vddh 0 slot index=16

.control
save col
tran 5n 36u 0 20n

* LEVELS
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let at = 2e-6 + ($index + 1)*2e-6 - 10e-9
  let column = -1
  meas tran column find v(col) at=$&at
  if column < 0
    echo "offsets: pixel $index was not read"
    quit 1
  end
  let col_$index = column
end
print col_1 col_2 col_3 col_4 col_5 col_6 col_7 col_8 col_9 col_10 col_11 col_12 col_13 col_14 col_15 col_16
.endc
.end
