// Frame-level run of the column model behind the row sequencer, printing its figures.
`timescale 1ns/1ps
`include "model_parameters.svh"

module column_frame #(
    parameter int WATCHDOG_CLOCKS = 20000      // the frames take about 8600 clocks
);

    localparam int COLUMNS = 32;
    localparam int ROWS = 16;
    localparam realtime PERIOD = 100ns;
    localparam real VRST = 2.6;
    localparam real FULL_SCALE_X1 = 0.6;
    localparam real FULL_SCALE_X4 = 0.25;
    localparam real STEP_LOW_X4 = 0.06;      // the two rows of the transistor x4 read
    localparam real STEP_HIGH_X4 = 0.25;
    localparam real SETTLED = 1e-3;          // settling band of the held output (V)

    // SEQUENCER
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       gain_x4 = 1'b0;
    logic       conventional = 1'b0;
    logic [7:0] hold = 8'd20;
    logic       rs, prst, s_rst, s_sig, az, xfer, cm1, cm2, g1, valid;

    cds_sequencer sequencer (
        .clk, .rst_n, .gain_x4, .conventional, .hold,
        .rs, .prst, .s_rst, .s_sig, .az, .xfer, .cm1, .cm2, .g1, .valid
    );

    always #(PERIOD / 2) clk = ~clk;

    // WATCHDOG
    // Every read waits for valid, so a sequencer that never raises it would hang the run.
    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $fatal(1, "column_frame: no result after %0d clocks", WATCHDOG_CLOCKS);
    end

    // COLUMNS
    real  pd_signal [COLUMNS];
    real  offset [COLUMNS];
    real  held [COLUMNS];
    logic noisy = 1'b0;

    for (genvar c = 0; c < COLUMNS; c++) begin : column
        column_model #(
            .A_SF_X1(`A_SF_X1), .A_SF_X4(`A_SF_X4), .COL_RESET(`COL_RESET),
            .CS(`CS), .CP(`CP), .CX_RST(`CX_RST), .CX_SIG(`CX_SIG),
            .CCOL_RST(`CCOL_RST), .CCOL_SIG(`CCOL_SIG), .CTOT_RST(`CTOT_RST), .CTOT_SIG(`CTOT_SIG),
            .CF_X4(`CF_X4), .CF_X1(`CF_X1),
            .LOOP_GAIN_X4(`LOOP_GAIN_X4), .LOOP_GAIN_X1(`LOOP_GAIN_X1),
            .TAU_X4(`TAU_X4), .TAU_X1(`TAU_X1), .SLEW(`SLEW), .TAU_AZ(`TAU_AZ),
            .C_LINE(`C_LINE), .TAU_COL(`TAU_COL),
            .JUMP_SIG(`JUMP_SIG), .JUMP_SIG_DARK(`JUMP_SIG_DARK), .JUMP_RST(`JUMP_RST),
            .INJECTION(`INJECTION), .CM_MOVE(`CM_MOVE), .PREVIOUS_ROW(`PREVIOUS_ROW),
            .NOISE(`NOISE), .SEED(1000 + c)
        ) model (
            .rs, .prst, .s_rst, .s_sig, .az, .xfer, .g1,
            .pd_reset(VRST), .pd_signal(pd_signal[c]), .offset(offset[c]), .noisy,
            .held(held[c])
        );
    end

    // FOLLOWER OFFSETS
    // one fixed draw for every pixel of the frame, in microvolts
    int  seed = `OFFSET_SEED;
    real pixel_offset [ROWS][COLUMNS];

    initial
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++)
                pixel_offset[r][c] = $dist_normal(seed, 0, int'(`OFFSET_SIGMA * 1e6)) * 1e-6;

    // ROW READ
    // A row's order, gain and pixels are set in the hold of the row before, and the sequencer
    // takes them at the next row start. The output is read one clock into the hold.
    real out [COLUMNS];

    task automatic read_row(input logic conv, input logic x4, input int row, input real step);
        conventional = conv;
        gain_x4 = x4;
        for (int c = 0; c < COLUMNS; c++) begin
            pd_signal[c] = VRST - step;
            offset[c] = pixel_offset[row][c];
        end
        @(posedge valid);
        #(PERIOD);
        for (int c = 0; c < COLUMNS; c++)
            out[c] = held[c];
    endtask

    function automatic real row_mean();
        real sum = 0.0;
        for (int c = 0; c < COLUMNS; c++) sum += out[c];
        return sum / COLUMNS;
    endfunction

    // DARK FRAME
    // pixel-to-pixel FPN: spread of each column's dark outputs about its own mean, pooled
    real dark [ROWS][COLUMNS];

    function automatic real dark_spread();
        real sum, column_mean, squares;
        squares = 0.0;
        for (int c = 0; c < COLUMNS; c++) begin
            sum = 0.0;
            for (int r = 0; r < ROWS; r++) sum += dark[r][c];
            column_mean = sum / ROWS;
            for (int r = 0; r < ROWS; r++) squares += (dark[r][c] - column_mean) ** 2;
        end
        return $sqrt(squares / (COLUMNS * (ROWS - 1)));
    endfunction

    task automatic dark_frame(input logic conv, input logic x4);
        for (int r = 0; r < ROWS; r++) begin
            read_row(conv, x4, r, 0.0);
            for (int c = 0; c < COLUMNS; c++) dark[r][c] = out[c];
        end
    endtask

    // RESIDUAL
    // share of a full-scale row left in the dark row after it, against a dark row after a dark row
    task automatic residual(input logic conv, input logic x4, input real gain, output real share);
        real after_dark, after_bright, full_scale;
        full_scale = x4 ? FULL_SCALE_X4 : FULL_SCALE_X1;
        read_row(conv, x4, 0, 0.0);
        read_row(conv, x4, 1, 0.0);
        after_dark = row_mean();
        read_row(conv, x4, 2, full_scale);
        read_row(conv, x4, 1, 0.0);
        after_bright = row_mean();
        share = (after_bright - after_dark) / (gain * full_scale);
    endtask

    // GAIN
    task automatic gain(input logic x4, input real low, input real high, output real slope);
        real at_low;
        read_row(1'b0, x4, 0, low);
        read_row(1'b0, x4, 0, low);
        at_low = row_mean();
        read_row(1'b0, x4, 0, high);
        slope = (row_mean() - at_low) / (high - low);
    endtask

    // SETTLING
    // The held output of column 0 is kept from the xfer rise of a full-scale x4 row to the end
    // of its hold. The settling time is where it last leaves the band around its value at the
    // end, and it must come before the output is read.
    localparam int SAMPLES = 4096;
    realtime trace_time [SAMPLES];
    real     trace_value [SAMPLES];
    int      traced = 0;
    logic    tracing = 1'b0;
    realtime transfer_start;

    always @(posedge xfer) if (tracing) begin
        transfer_start = $realtime;
        #1;
        traced = 1;
        trace_time[0] = $realtime;
        trace_value[0] = held[0];
    end

    always @(held[0]) if (tracing && xfer && traced > 0 && traced < SAMPLES) begin
        trace_time[traced] = $realtime;
        trace_value[traced] = held[0];
        traced++;
    end

    task automatic settling_time(input real step, output real settle, output real size);
        int last;
        real level, fraction;
        realtime read_at;
        read_row(1'b0, 1'b1, 0, 0.0);
        tracing = 1'b1;
        read_row(1'b0, 1'b1, 0, step);
        read_at = $realtime;
        @(negedge xfer);
        tracing = 1'b0;
        size = trace_value[traced - 1];
        last = -1;
        for (int i = 0; i < traced; i++)
            if ((trace_value[i] - size > SETTLED) || (size - trace_value[i] > SETTLED)) last = i;
        if (last < 0)
            $fatal(1, "column_frame: the held output never leaves %.1f mV of its final value", SETTLED * 1e3);
        level = size + ((trace_value[last] > size) ? SETTLED : -SETTLED);
        fraction = (level - trace_value[last]) / (trace_value[last + 1] - trace_value[last]);
        settle = (trace_time[last] + fraction * (trace_time[last + 1] - trace_time[last]) - transfer_start) * 1e-9;
        if (transfer_start + settle * 1e9 > read_at)
            $fatal(1, "column_frame: the held output has not settled when it is read");
    endtask

    real gain_x1, gain_x4_model, fpn_ours, fpn_conv, residual_ours_x1, residual_ours_x4;
    real residual_conv_x1, residual_conv_x4, noise, first [ROWS][COLUMNS], difference;
    real full_step, settling;

    initial begin
        for (int c = 0; c < COLUMNS; c++) begin
            pd_signal[c] = VRST;
            offset[c] = 0.0;
        end
        #(PERIOD * 3.3) rst_n = 1'b1;

        gain(1'b1, STEP_LOW_X4, STEP_HIGH_X4, gain_x4_model);
        if (`GAIN_ONLY) begin
            $display("gain_x4 = %.9f", gain_x4_model);
            $finish(0);
        end
        gain(1'b0, 0.1, 0.4, gain_x1);

        dark_frame(1'b0, 1'b0);
        fpn_ours = dark_spread() / gain_x1;
        dark_frame(1'b1, 1'b0);
        fpn_conv = dark_spread() / gain_x1;

        residual(1'b0, 1'b0, gain_x1, residual_ours_x1);
        residual(1'b0, 1'b1, gain_x4_model, residual_ours_x4);
        residual(1'b1, 1'b0, gain_x1, residual_conv_x1);
        residual(1'b1, 1'b1, gain_x4_model, residual_conv_x4);

        // temporal noise: two reads of one dark frame, each pixel's difference over root two
        noisy = 1'b1;
        dark_frame(1'b0, 1'b1);
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++)
                first[r][c] = dark[r][c];
        dark_frame(1'b0, 1'b1);
        difference = 0.0;
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++)
                difference += (dark[r][c] - first[r][c]) ** 2;
        noise = $sqrt(difference / (2.0 * ROWS * COLUMNS)) / gain_x4_model;

        settling_time(`SETTLE_STEP, settling, full_step);

        $display("gain_x1 = %.6f", gain_x1);
        $display("gain_x4 = %.6f", gain_x4_model);
        $display("fpn_ours_uv = %.4f", fpn_ours * 1e6);
        $display("fpn_conv_uv = %.4f", fpn_conv * 1e6);
        $display("residual_x1_pct = %.6f", residual_ours_x1 * 100.0);
        $display("residual_x4_pct = %.6f", residual_ours_x4 * 100.0);
        $display("residual_conv_x1_pct = %.6f", residual_conv_x1 * 100.0);
        $display("residual_conv_x4_pct = %.6f", residual_conv_x4 * 100.0);
        $display("noise_uv = %.3f", noise * 1e6);
        $display("settling_us = %.4f", settling * 1e6);
        $display("settling_step_v = %.6f", full_step);
        $finish(0);
    end

endmodule
