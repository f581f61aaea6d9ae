Amplifier loop gain and phase margin, auto-zero, x1 and x4, differential and common-mode loops

.include ../circuits/tgate.spice
.include ../circuits/ota.spice
.include ../circuits/cmfb.spice
.include ../circuits/feedback.spice
.include ../circuits/bias.spice

* LOOP CELL
* One copy of the amplifier per configuration and injection, so that a single .ac gives every loop.
* The loop is opened at the ota outputs by Middlebrook's double injection, a series voltage
* source (vinj=1) in one copy and a shunt current source (vinj=0) in the other. phase=180 drives
* the two sides in antisymmetry (differential loop), phase=0 in symmetry (common-mode loop).
.subckt loop VDDH VCM az=1 g1=0 cm1=1 vinj=1 phase=180

* reference, an ideal 0.5 uA through a PMOS mirror so that IREF sees a high-impedance source
iref refgate 0 0.5u
xrefdiode refgate refgate VDDH VDDH sg13_hv_pmos w=2u l=4u
xrefmirror iref refgate VDDH VDDH sg13_hv_pmos w=2u l=4u
xbias iref vbn vbnc vbp vbpc vbcm VDDH 0 bias

* static switch controls
vaz az 0 {az*vdd}
vazb azb 0 {(1-az)*vdd}
vg1 g1 0 {g1*vdd}
vg1b g1b 0 {(1-g1)*vdd}
vcm1 cm1 0 {cm1*vdd}
vcm1b cm1b 0 {(1-cm1)*vdd}
vcm2 cm2 0 {(1-cm1)*vdd}
vcm2b cm2b 0 {cm1*vdd}

xota inp inn drivep driven cmc vbn vbnc vbp vbpc VDDH 0 ota
xfeedback inp inn outp outn az azb g1 g1b VCM VDDH 0 feedback
xcmfb outp outn cmc VCM vbcm cm1 cm1b cm2 cm2b VDDH 0 cmfb

* sampling capacitors to a quiet column-side node, next-stage load
vcolumn column 0 1.2
xsamplep column inp cap_cmim w=18.2u l=18.2u
xsamplen column inn cap_cmim w=18.2u l=18.2u
cloadp outp 0 200f
cloadn outn 0 200f

* injection
vxp outp drivep dc 0 ac {vinj} 0
vxn outn driven dc 0 ac {vinj} {phase}
ixp 0 drivep dc 0 ac {1-vinj} 0
ixn 0 driven dc 0 ac {1-vinj} {phase}

* DC paths for the floating nodes, open at every frequency of interest
* CMC takes the level that the switched capacitors give it on average.
bcmc cmcdc 0 v = 0.5*(v(outp)+v(outn)) - v(VCM) + v(vbcm)
lcmc cmc cmcdc 1e12
lsump inp driven 1e12
lsumn inn drivep 1e12
.ends loop

vsupply vddh 0 {vdd}
vcm vcm 0 1.65

xazdv vddh vcm loop az=1 g1=0 vinj=1 phase=180
xazdi vddh vcm loop az=1 g1=0 vinj=0 phase=180
xx1dv vddh vcm loop az=0 g1=1 vinj=1 phase=180
xx1di vddh vcm loop az=0 g1=1 vinj=0 phase=180
xx4dv vddh vcm loop az=0 g1=0 vinj=1 phase=180
xx4di vddh vcm loop az=0 g1=0 vinj=0 phase=180
xazcv vddh vcm loop az=1 g1=0 vinj=1 phase=0
xazci vddh vcm loop az=1 g1=0 vinj=0 phase=0
xx1cv vddh vcm loop az=0 g1=1 vinj=1 phase=0
xx1ci vddh vcm loop az=0 g1=1 vinj=0 phase=0
xx4cv vddh vcm loop az=0 g1=0 vinj=1 phase=0
xx4ci vddh vcm loop az=0 g1=0 vinj=0 phase=0

.control
op
print v(xazdv.outp) v(xazdv.outn) v(xazdv.inp) v(xazdv.cmc) v(xazdv.vbcm) v(xx4dv.outp) v(xx4dv.inp)
ac dec 40 0.1 1g
display
.endc
.end
