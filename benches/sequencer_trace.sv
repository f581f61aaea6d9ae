// Trace of the row sequencer's outputs, one line a clock, for the datasheet's timing diagram.
`timescale 1ns/1ps

module sequencer_trace #(
    parameter int HOLD = 82,
    parameter int ROWS = 3
);

    localparam realtime PERIOD = 100ns;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       gain_x4 = 1'b1;
    logic       conventional = 1'b0;
    logic [7:0] hold = 8'(HOLD);

    wire rs, prst, s_rst, s_sig, az, xfer, cm1, cm2, g1, valid;

    cds_sequencer dut (
        .clk, .rst_n, .gain_x4, .conventional, .hold,
        .rs, .prst, .s_rst, .s_sig, .az, .xfer, .cm1, .cm2, .g1, .valid
    );

    always #(PERIOD / 2) clk = ~clk;

    // TRACE
    // Each line holds the outputs a quarter clock after a rising edge, when they have settled.
    initial begin
        $display("clock rs prst s_sig s_rst az xfer cm1 cm2 g1 valid");
        // reset is asserted between clock edges, so that its falling edge clears the registers
        #(PERIOD * 0.3) rst_n = 1'b0;
        #(PERIOD * 2) rst_n = 1'b1;
        for (int clock = 0; clock < 3 + ROWS * (78 + HOLD) + 2; clock++) begin
            @(posedge clk);
            #(PERIOD / 4);
            $display("%0d %b %b %b %b %b %b %b %b %b %b", clock, rs, prst, s_sig, s_rst, az, xfer, cm1, cm2, g1,
                     valid);
        end
        $finish(0);
    end

endmodule
