.subckt pixel_slot COL RS PRST FRST VDDL VDDH VSS params: row=0 signal=0 planted=0
* ROW DRIVER
* the sensor's row decoder: this pixel follows the sequencer's rs and prst during its own row
vsel sel VSS pulse(0 {vddl} {trst+row*trow-tclk/2} 2n 2n {trow-4n} 1)
xrs_and rs_row RS sel VDDL VSS sg13g2_and2_1
* frame reset at the start of the run, so every photodiode starts from VRST
xprst_and prst_row PRST sel FRST VDDL VSS sg13g2_a21o_1
xrs_ls rs_row rsh rshb VDDL VDDH VSS level_shifter
* the reset PMOS is active low, so its gate takes the complement output
xprst_ls prst_row prsth prstb VDDL VDDH VSS level_shifter

* PIXEL
* reset supply of this pixel; planted moves it after the frame reset, so VR - VS of this
* pixel alone carries that known offset
vrst vrst_pixel VSS pwl(0 {vreset} {trst+row*trow} {vreset} {trst+row*trow+10n} {vreset+planted})
* exposure of 1 us after the frame reset, about 12 fF on PD
xpd pd prstb vrst_pixel VDDH VSS photodiode iph={signal*12f/1u} tstart=1u tstop=2u
xpix pd COL rsh VDDH VSS pixel
.ends pixel_slot
