// Row sequencer for the CDS column: sampling, auto-zero, transfer and hold controls.
`timescale 1ns/1ps

module cds_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gain_x4,
    input  logic       conventional,
    input  logic [7:0] hold,
    output logic       rs,
    output logic       prst,
    output logic       s_rst,
    output logic       s_sig,
    output logic       az,
    output logic       xfer,
    output logic       cm1,
    output logic       cm2,
    output logic       g1,
    output logic       valid
);

    // ROW SCHEDULE (clocks from row start)
    localparam logic [8:0] AZ_ON      = 9'd1;
    localparam logic [8:0] AZ_OFF     = 9'd47;
    localparam logic [8:0] SAMPLE_ON  = 9'd5;
    localparam logic [8:0] SIG_OFF    = 9'd20;
    localparam logic [8:0] PRST_ON    = 9'd21;
    localparam logic [8:0] PRST_OFF   = 9'd31;
    localparam logic [8:0] RST_OFF    = 9'd46;
    // The crowbar stays closed through the hold and opens at the next row
    // start, so its charge injection never reaches a held output.
    localparam logic [8:0] XFER_ON    = 9'd48;
    localparam logic [8:0] HOLD_START = 9'd78;
    // The CMFB refresh ends at clock 8, so its kick has settled before s_sig
    // samples at clock 20.
    localparam logic [8:0] CM1_ON     = 9'd1;
    localparam logic [8:0] CM1_OFF    = 9'd4;
    localparam logic [8:0] CM2_ON     = 9'd5;
    localparam logic [8:0] CM2_OFF    = 9'd8;
    localparam logic [1:0] ROWS_TO_VALID = 2'd2;

    // RESET SYNCHRONISER
    // Assertion is asynchronous, release waits two clocks, so the first row
    // starts on the third rising edge after rst_n goes high.
    logic [1:0] reset_pipe;
    logic       reset_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_sync_n = reset_pipe[1];

    // ROW COUNTER
    logic       running;
    logic [8:0] count;
    logic [8:0] last_clock;                 // 77 + hold of the current row
    logic       conventional_row;
    logic       gain_x4_row;
    logic [1:0] rows_seen;                  // saturates at ROWS_TO_VALID

    logic       row_start;
    logic [8:0] count_next;
    logic       conventional_next;
    logic       gain_x4_next;
    logic [1:0] rows_next;

    always_comb begin
        row_start         = !running || count == last_clock;
        count_next        = row_start ? 9'd0 : count + 9'd1;
        conventional_next = row_start ? conventional : conventional_row;
        gain_x4_next      = row_start ? gain_x4 : gain_x4_row;
        rows_next         = rows_seen;
        if (row_start && running && rows_seen != ROWS_TO_VALID)
            rows_next = rows_seen + 2'd1;
    end

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            running          <= 1'b0;
            count            <= '0;
            last_clock       <= '0;
            conventional_row <= 1'b0;
            gain_x4_row      <= 1'b0;
            rows_seen        <= '0;
        end else begin
            running          <= 1'b1;
            count            <= count_next;
            conventional_row <= conventional_next;
            gain_x4_row      <= gain_x4_next;
            rows_seen        <= rows_next;
            if (row_start)
                last_clock <= HOLD_START - 9'd1 + {1'b0, hold};
        end

    // OUTPUT DECODE
    function automatic logic in_window(input logic [8:0] clock,
                                    input logic [8:0] first,
                                    input logic [8:0] stop);
        return clock >= first && clock < stop;
    endfunction

    logic sample_rst_next;

    always_comb
        if (conventional_next)
            sample_rst_next = in_window(count_next, PRST_OFF, RST_OFF);
        else
            sample_rst_next = in_window(count_next, SAMPLE_ON, RST_OFF);

    // OUTPUT REGISTERS
    // In reset both CMFB phases preset its capacitors, and auto-zero with both
    // sampling switches closed leaves no summing node or plate floating. The
    // preset is held through the rows in which valid is low, so the CMFB
    // capacitors take VCM - VBCM only once the decoupled bias lines have settled.
    logic presetting;

    assign presetting = rows_next != ROWS_TO_VALID;

    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            rs    <= 1'b0;
            prst  <= 1'b0;
            s_rst <= 1'b1;
            s_sig <= 1'b1;
            az    <= 1'b1;
            xfer  <= 1'b0;
            cm1   <= 1'b1;
            cm2   <= 1'b1;
            g1    <= 1'b0;
            valid <= 1'b0;
        end else begin
            rs    <= count_next < HOLD_START;
            prst  <= in_window(count_next, PRST_ON, PRST_OFF);
            s_rst <= sample_rst_next;
            s_sig <= in_window(count_next, SAMPLE_ON, SIG_OFF);
            az    <= in_window(count_next, AZ_ON, AZ_OFF);
            xfer  <= count_next >= XFER_ON;
            cm1   <= presetting || in_window(count_next, CM1_ON, CM1_OFF);
            cm2   <= presetting || in_window(count_next, CM2_ON, CM2_OFF);
            g1    <= !gain_x4_next;
            valid <= count_next >= HOLD_START && rows_next == ROWS_TO_VALID;
        end

endmodule
