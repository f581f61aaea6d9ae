.subckt cds_seq CLK RST_N GAIN_X4 CONV RS PRST SRST SSIG AZ XFER CM1 CM2 G1 VALID VDDL VSS
* INPUTS
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(GAIN_X4 VSS) %vd(CONV VSS)] [clk_d rst_n_d gain_x4_d conv_d] seq_in
.model seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p

* SEQUENCER
* Icarus runs once per ngspice process, so a deck may hold one of these
* subcircuits and run one tran. A second instance crashes ngspice, and a
* second tran leaves the outputs frozen without an error.
* The bridge and cosim delays replace the 1 ns XSPICE defaults, which would
* put every edge about 3 ns behind the clock.
aseq [clk_d rst_n_d gain_x4_d conv_d] [rs_d prst_d srst_d ssig_d az_d xfer_d cm1_d cm2_d g1_d valid_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]

* OUTPUTS
aout [rs_d prst_d srst_d ssig_d az_d xfer_d cm1_d cm2_d g1_d valid_d]
+ [rs_a prst_a srst_a ssig_a az_a xfer_a cm1_a cm2_a g1_a valid_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=150p t_fall=150p

xbrs RS rs_a VDDL VSS sg13g2_buf_1
xbprst PRST prst_a VDDL VSS sg13g2_buf_1
xbsrst SRST srst_a VDDL VSS sg13g2_buf_1
xbssig SSIG ssig_a VDDL VSS sg13g2_buf_1
xbaz AZ az_a VDDL VSS sg13g2_buf_1
xbxfer XFER xfer_a VDDL VSS sg13g2_buf_1
xbcm1 CM1 cm1_a VDDL VSS sg13g2_buf_1
xbcm2 CM2 cm2_a VDDL VSS sg13g2_buf_1
xbg1 G1 g1_a VDDL VSS sg13g2_buf_1
xbvalid VALID valid_a VDDL VSS sg13g2_buf_1
.ends cds_seq

* SHORT HOLD
* the same sequencer built with a hold of 20 clocks, for benches that read several rows
.subckt cds_seq_short CLK RST_N GAIN_X4 CONV RS PRST SRST SSIG AZ XFER CM1 CM2 G1 VALID VDDL VSS
* INPUTS
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(GAIN_X4 VSS) %vd(CONV VSS)] [clk_d rst_n_d gain_x4_d conv_d] seq_in
.model seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p

* SEQUENCER
aseq [clk_d rst_n_d gain_x4_d conv_d] [rs_d prst_d srst_d ssig_d az_d xfer_d cm1_d cm2_d g1_d valid_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/sequencer/sequencer_cosim_short.vvp"]

* OUTPUTS
aout [rs_d prst_d srst_d ssig_d az_d xfer_d cm1_d cm2_d g1_d valid_d]
+ [rs_a prst_a srst_a ssig_a az_a xfer_a cm1_a cm2_a g1_a valid_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=150p t_fall=150p

xbrs RS rs_a VDDL VSS sg13g2_buf_1
xbprst PRST prst_a VDDL VSS sg13g2_buf_1
xbsrst SRST srst_a VDDL VSS sg13g2_buf_1
xbssig SSIG ssig_a VDDL VSS sg13g2_buf_1
xbaz AZ az_a VDDL VSS sg13g2_buf_1
xbxfer XFER xfer_a VDDL VSS sg13g2_buf_1
xbcm1 CM1 cm1_a VDDL VSS sg13g2_buf_1
xbcm2 CM2 cm2_a VDDL VSS sg13g2_buf_1
xbg1 G1 g1_a VDDL VSS sg13g2_buf_1
xbvalid VALID valid_a VDDL VSS sg13g2_buf_1
.ends cds_seq_short
