.subckt pixel_slot COL RS PRST FRST VDDL VDDH VSS params: row=0 signal=0 step=-1 planted=0
* ROW DRIVER
* The sensor's row decoder, outside the column: this pixel follows the sequencer's rs and
* prst during its own row. Digital gates and a 3.3 V driver with 2 ns edges behind 1 kohm
* keep the bench fast, because every row would otherwise carry two transistor level shifters.
vsel sel VSS pulse(0 {vddl} {trst+row*trow-tclk/2} 2n 2n {trow-4n} 1)
* A pixel given a step is reset once more in clocks 1 and 2 of its own row, see EXPOSURE.
vpre pre VSS pulse(0 {step >= 0 ? vddl : 0} {trst+row*trow+tclk/2} 2n 2n {2*tclk-2n} 1)
arow_in [%vd(RS VSS) %vd(PRST VSS) %vd(FRST VSS) %vd(sel VSS) %vd(pre VSS)] [rs_d prst_d frst_d sel_d pre_d] row_in
.model row_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p
ars [rs_d sel_d] rs_row_d row_and
aprst_sel [prst_d sel_d] prst_sel_d row_and
.model row_and d_and rise_delay=100p fall_delay=100p
* frame reset at the start of the run, so every photodiode starts from VRST; the reset
* PMOS is active low
aprst [prst_sel_d frst_d pre_d] prstb_d row_nor
.model row_nor d_nor rise_delay=100p fall_delay=100p
arow_out [rs_row_d prstb_d] [rs_drive prstb_drive] row_out
.model row_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rrs rs_drive rsh 1k
rprst prstb_drive prstb 1k

* PIXEL
* reset supply of this pixel; planted moves it after the frame reset, so VR - VS of this
* pixel alone carries that known offset (with signal only, see EXPOSURE)
vrst vrst_pixel VSS pwl(0 {vreset} {trst+row*trow} {vreset} {trst+row*trow+10n} {vreset+planted})
xpix pd COL rsh VDDH VSS pixel

* EXPOSURE
* With signal, PD collects signal times 12 fC in 1 us after the frame reset. The step at PD
* then moves with the corner's capacitance on PD and carries the charge that the follower's
* channel takes from PD when the row selects it (21 mV in a dark row at ss_hot).
* With step, PD is reset again while selected and falls by step in clocks 9 to 17, after the
* CMFB refresh and before s_sig opens at clock 20. That reset sees the same selection as the
* one before the s_rst sample, so VR - VS comes within about 1 mV of step at every corner.
xpd pd prstb vrst_pixel VDDH VSS photodiode
+ tstart={step >= 0 ? trst+row*trow+9*tclk : 1u} tstop={step >= 0 ? trst+row*trow+17*tclk : 2u}
+ iph={step >= 0 ? 16n : signal*12f/1u} step={step >= 0 ? step : 10}
.ends pixel_slot
