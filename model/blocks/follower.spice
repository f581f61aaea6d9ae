follower: slope from the pixel node to the column over the x1 and x4 ranges

* SUPPLIES AND BIAS
vddh vddh 0 {vdd}
iref vddh iref 0.5u
xbias iref vbn vbnc vbp vbpc vbcm vbnl vbncl vddh 0 bias

* PIXEL AND COLUMN
* PD steps down from 2.65 V in 13 levels of 50 mV, 2 us each after 4 us for the bias
* to start. The column falls on the load current, so 2 us leaves it settled.
.param level=2u
vpd pd 0 pwl(0 2.65 4u 2.65
+ {4u+1*level} 2.65 {4u+1*level+1n} 2.60 {4u+2*level} 2.60 {4u+2*level+1n} 2.55
+ {4u+3*level} 2.55 {4u+3*level+1n} 2.50 {4u+4*level} 2.50 {4u+4*level+1n} 2.45
+ {4u+5*level} 2.45 {4u+5*level+1n} 2.40 {4u+6*level} 2.40 {4u+6*level+1n} 2.35
+ {4u+7*level} 2.35 {4u+7*level+1n} 2.30 {4u+8*level} 2.30 {4u+8*level+1n} 2.25
+ {4u+9*level} 2.25 {4u+9*level+1n} 2.20 {4u+10*level} 2.20 {4u+10*level+1n} 2.15
+ {4u+11*level} 2.15 {4u+11*level+1n} 2.10 {4u+12*level} 2.10 {4u+12*level+1n} 2.05)
vrs rs 0 {vdd}
xpix pd col rs vddh 0 pixel
xload col vbnl vbncl 0 col_load
xwire col 0 cparasitic c=1p

.control
save pd col
tran 5n 30u 0 20n

* LEVELS
* read 10 ns before each step, when PD and COL have both settled
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13
  let at = 4e-6 + $index*2e-6 - 10e-9
  let pdlevel = -1
  let column = -1
  meas tran pdlevel find v(pd) at=$&at
  meas tran column find v(col) at=$&at
  if pdlevel < 0 or column < 0
    echo "follower: level $index was not read"
    quit 1
  end
  let pd_$index = pdlevel
  let col_$index = column
end
print pd_1 pd_2 pd_3 pd_4 pd_5 pd_6 pd_7 pd_8 pd_9 pd_10 pd_11 pd_12 pd_13
print col_1 col_2 col_3 col_4 col_5 col_6 col_7 col_8 col_9 col_10 col_11 col_12 col_13
.endc
.end
