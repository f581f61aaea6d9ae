// Column model driven by hand-made control edges, two dark rows in one sample order.
`timescale 1ns/1ps

module plates;

    parameter bit CONVENTIONAL = 1'b0;
    parameter real CX_RST = 0.0, CX_SIG = 0.0, CCOL_RST = 0.0, CCOL_SIG = 0.0;
    parameter real CTOT_RST = 505e-15, CTOT_SIG = 505e-15, JUMP_SIG = 0.0;

    logic rs = 1'b0, prst = 1'b0, s_rst = 1'b0, s_sig = 1'b0, az = 1'b0, xfer = 1'b0;
    logic g1 = 1'b0;
    real pd_signal = 2.6, offset = 0.0, held;

    column_model #(
        .A_SF_X1(0.8), .A_SF_X4(0.8), .COL_RESET(1.5), .CS(500e-15), .CP(5e-15),
        .CX_RST(CX_RST), .CX_SIG(CX_SIG), .CCOL_RST(CCOL_RST), .CCOL_SIG(CCOL_SIG),
        .CTOT_RST(CTOT_RST), .CTOT_SIG(CTOT_SIG), .JUMP_SIG(JUMP_SIG),
        .CF_X4(100e-15), .CF_X1(400e-15), .LOOP_GAIN_X4(1e12), .LOOP_GAIN_X1(1e12),
        .TAU_X4(1e-9), .TAU_X1(1e-9), .SLEW(1e12), .TAU_AZ(1e-9)
    ) model (
        .rs, .prst, .s_rst, .s_sig, .az, .xfer, .g1,
        .pd_reset(2.6), .pd_signal, .offset, .noisy(1'b0), .held
    );

    // ONE ROW
    // clocks of 100 ns as in the sequencer's schedule
    task automatic row(input real step, input real pixel_offset);
        pd_signal = 2.6 - step;
        offset = pixel_offset;
        #100 xfer = 1'b0; rs = 1'b1;
        #100 az = 1'b1;
        #400 s_sig = 1'b1; s_rst = !CONVENTIONAL;
        #1500 s_sig = 1'b0;
        #100 prst = 1'b1;
        #1000 prst = 1'b0; s_rst = 1'b1;
        #1500 s_rst = 1'b0;
        #100 az = 1'b0;
        #100 xfer = 1'b1;
        #3000 rs = 1'b0;
        $display("held = %.12e", held);
    endtask

    initial begin
        row(0.0, 10e-3);
        row(0.0, -5e-3);
        row(0.2, 0.0);
        $finish(0);
    end

endmodule
