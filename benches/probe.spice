tgate probe
.include ../circuits/tgate.spice
va a 0 1.0
ve en 0 {vdd}
vh vh 0 {vdd}
vb b 0 0.9
x1 a b en 0 vh 0 tgate
.control
op
let ron = 0.1/(-i(va))
print ron
.endc
.end
