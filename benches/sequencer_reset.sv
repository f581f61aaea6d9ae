// Reset test of the row sequencer: every input known, reset applied, then no output may be x or z.
`timescale 1ns/1ps

module sequencer_reset;

    localparam realtime PERIOD = 100ns;
    localparam int OUTPUTS = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       gain_x4 = 1'b0;
    logic       conventional = 1'b0;
    logic [7:0] hold = 8'd82;

    wire rs, prst, s_rst, s_sig, az, xfer, cm1, cm2, g1, valid;
    wire [OUTPUTS-1:0] outputs = {valid, g1, cm2, cm1, xfer, az, s_sig, s_rst, prst, rs};

    cds_sequencer dut (
        .clk, .rst_n, .gain_x4, .conventional, .hold,
        .rs, .prst, .s_rst, .s_sig, .az, .xfer, .cm1, .cm2, .g1, .valid
    );

    always #(PERIOD / 2) clk = ~clk;

    int unknown_outputs = 0;
    int checked_outputs = 0;

    task automatic count_unknown();
        for (int i = 0; i < OUTPUTS; i++) begin
            checked_outputs++;
            if ($isunknown(outputs[i]))
                unknown_outputs++;
        end
    endtask

    // RESET
    // The registers power up unknown. Reset is asserted between clock edges,
    // held for two clocks, and released; the outputs are read in reset and
    // again three clocks after the release.
    initial begin
        #(PERIOD * 0.3) rst_n = 1'b0;
        #1ns count_unknown();
        repeat (2) @(posedge clk);
        #(PERIOD / 4) count_unknown();
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD / 4) count_unknown();
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checked_outputs = %0d", checked_outputs);
        $finish(0);
    end

endmodule
