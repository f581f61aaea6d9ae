`timescale 1ns/1ps

module tb_cds_sequencer;

    localparam realtime PERIOD = 100ns;
    localparam int START_EDGES = 3;         // rows start on the third edge after release
    localparam int HOLD_START = 78;
    localparam int OUTPUTS = 10;
    localparam int WATCHDOG_CLOCKS = 20000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       gain_x4 = 1'b0;
    logic       conventional = 1'b0;
    logic [7:0] hold = 8'd82;

    wire rs, prst, s_rst, s_sig, az, xfer, cm1, cm2, g1, valid;

    cds_sequencer dut (
        .clk, .rst_n, .gain_x4, .conventional, .hold,
        .rs, .prst, .s_rst, .s_sig, .az, .xfer, .cm1, .cm2, .g1, .valid
    );

    always #(PERIOD / 2) clk = ~clk;

    // OUTPUT VECTOR
    // Bit order: rs prst s_rst s_sig az xfer cm1 cm2 g1 valid.
    typedef enum int {RS, PRST, S_RST, S_SIG, AZ, XFER, CM1, CM2, G1, VALID} output_index;
    string output_name [OUTPUTS] = '{"rs", "prst", "s_rst", "s_sig", "az", "xfer", "cm1", "cm2", "g1", "valid"};

    wire [OUTPUTS-1:0] actual = {valid, g1, cm2, cm1, xfer, az, s_sig, s_rst, prst, rs};

    // CHECK COUNTERS
    int ref_clock = -1;                     // clock number in the row, -1 in reset
    int ref_rows = 0;                       // rows started since reset
    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0t, row %0d clock %0d: %s", $time, ref_rows, ref_clock, message);
        end
    endtask

    // REFERENCE MODEL
    // Inputs are taken at the edge that starts a row, as the table requires.
    int ref_hold = 0;
    bit ref_gain_x4 = 1'b0;
    bit ref_conventional = 1'b0;
    int ref_previous_length = 0;
    int release_edges = 0;
    int default_rows = 0;
    int conventional_rows = 0;
    int x1_rows = 0;
    int x4_rows = 0;
    int edge_count = 0;
    event row_begin;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_clock = -1;
            ref_rows = 0;
            release_edges = 0;
        end else begin
            edge_count++;
            if (ref_clock < 0) begin
                release_edges++;
                if (release_edges == START_EDGES) begin
                    ref_previous_length = 0;
                    start_row();
                end
            end else if (ref_clock == HOLD_START - 1 + ref_hold) begin
                ref_previous_length = HOLD_START + ref_hold;
                start_row();
            end else begin
                ref_clock++;
            end
        end
    end

    task automatic start_row();
        ref_clock = 0;
        ref_rows++;
        ref_hold = hold;
        ref_gain_x4 = gain_x4;
        ref_conventional = conventional;
        if (ref_conventional) conventional_rows++;
        else                  default_rows++;
        if (ref_gain_x4) x4_rows++;
        else             x1_rows++;
        -> row_begin;
    endtask

    function automatic logic [OUTPUTS-1:0] expected_outputs(input int clock);
        logic [OUTPUTS-1:0] value = '0;

        if (clock < 0) begin
            value[CM1]   = 1'b1;
            value[CM2]   = 1'b1;
            value[AZ]    = 1'b1;
            value[S_SIG] = 1'b1;
            value[S_RST] = 1'b1;
            return value;
        end
        value[RS]    = clock < HOLD_START;
        value[AZ]    = clock >= 1 && clock <= 46;
        value[S_SIG] = clock >= 5 && clock <= 19;
        value[S_RST] = ref_conventional ? (clock >= 31 && clock <= 45) : (clock >= 5 && clock <= 45);
        value[PRST]  = clock >= 21 && clock <= 30;
        value[XFER]  = clock >= 48;
        value[CM1]   = ref_rows <= 2 || (clock >= 1 && clock <= 3);
        value[CM2]   = ref_rows <= 2 || (clock >= 5 && clock <= 7);
        value[G1]    = !ref_gain_x4;
        value[VALID] = clock >= HOLD_START && ref_rows > 2;
        return value;
    endfunction

    // CLOCK-BY-CLOCK CHECKS
    // Outputs are registered, so they are compared in the middle of each clock.
    bit checking = 1'b0;
    int valid_clocks = 0;
    logic [OUTPUTS-1:0] previous_actual;
    logic [OUTPUTS-1:0] previous_expected;

    task automatic check_pair(input output_index first, input output_index second);
        bit overlap = actual[first] && (actual[second] || previous_actual[second]);
        bit reverse = actual[second] && previous_actual[first];
        check(!overlap && !reverse,
              $sformatf("%s and %s without one clock between them", output_name[first], output_name[second]));
    endtask

    always @(negedge clk) if (checking) begin
        logic [OUTPUTS-1:0] expected;
        bit running;

        expected = expected_outputs(rst_n ? ref_clock : -1);
        running = rst_n && ref_clock >= 0;

        for (int i = 0; i < OUTPUTS; i++) begin
            if ($isunknown(actual[i]))
                unknown_outputs++;
            check(!$isunknown(actual[i]), $sformatf("%s is %b", output_name[i], actual[i]));
            check(actual[i] === expected[i],
                  $sformatf("%s is %b, table gives %b", output_name[i], actual[i], expected[i]));
            if (actual[i] !== previous_actual[i])
                check(expected[i] !== previous_expected[i],
                      $sformatf("%s edge at a clock where the table has none", output_name[i]));
        end

        if (running) begin
            check_pair(XFER, AZ);
            check_pair(XFER, S_SIG);
            check_pair(XFER, S_RST);
            check_pair(PRST, S_SIG);
            // the CMFB preset holds both phases through the first two rows
            if (ref_rows > 2) begin
                check_pair(CM1, CM2);
                check(!((cm1 || cm2) && ref_clock >= 19 && ref_clock <= 47), "CMFB refresh between clocks 19 and 47");
            end
            check(!((cm1 || cm2) && valid), "CMFB refresh while valid is high");
            if (ref_rows <= 2)
                check(!valid, "valid within the first two rows after reset");
            if (valid === 1'b1)
                valid_clocks++;
        end

        previous_actual = actual;
        previous_expected = expected;
    end

    // ROW LENGTH
    // A row with no hold leaves rs high into the next row, so the clocks
    // between two rs rises are compared with the sum of the rows in between.
    int last_rise = -1;
    int clocks_since_rise = 0;

    always @(row_begin) clocks_since_rise += ref_previous_length;

    always @(negedge rst_n) begin
        last_rise = -1;
        clocks_since_rise = 0;
    end

    always @(posedge rs) if (rst_n) begin
        if (last_rise >= 0)
            check(edge_count - last_rise == clocks_since_rise,
                  $sformatf("rs rose after %0d clocks, expected %0d", edge_count - last_rise, clocks_since_rise));
        last_rise = edge_count;
        clocks_since_rise = 0;
    end

    // GLITCHES
    // Every output change must follow a rising clock edge, unless reset caused it.
    realtime last_edge = 0;

    always @(posedge clk) last_edge = $realtime;

    always @(actual) if (checking && rst_n)
        check($realtime - last_edge < 1ns, "output changed away from a clock edge");

    // STIMULUS
    task automatic wait_clock(input int clock);
        forever begin
            @(posedge clk);
            #1ns;
            if (ref_clock == clock)
                break;
        end
        #(PERIOD / 4);
    endtask

    // Stops a quarter clock before the edge that ends the current row.
    task automatic wait_row_end();
        wait_clock(HOLD_START - 1 + ref_hold);
        #(PERIOD / 2);
    endtask

    task automatic summary();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", checks - failures, failures);
    endtask

    task automatic check_reset_state(input string when);
        logic [OUTPUTS-1:0] expected = expected_outputs(-1);
        for (int i = 0; i < OUTPUTS; i++) begin
            if ($isunknown(actual[i]))
                unknown_outputs++;
            check(actual[i] === expected[i],
                  $sformatf("%s is %b %s, reset state is %b", output_name[i], actual[i], when, expected[i]));
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;
        #1ns;
        check_reset_state("at power-up");
        previous_actual = actual;
        previous_expected = expected_outputs(-1);
        checking = 1'b1;

        // parasitic-insensitive order, x1, hold 82
        repeat (4) @(posedge clk);
        #(PERIOD * 0.3) rst_n = 1'b1;
        repeat (4) @(row_begin);

        // gain change in mid-row, x4 from the next row
        wait_clock(30);
        gain_x4 = 1'b1;
        @(row_begin);

        // order change while s_rst differs, hold change during transfer
        wait_clock(10);
        conventional = 1'b1;
        wait_clock(60);
        hold = 8'd20;
        @(row_begin);

        // gain change while valid is high, hold cut below the present clock
        wait_clock(90);
        gain_x4 = 1'b0;
        hold = 8'd3;
        @(row_begin);

        // shortest holds
        wait_clock(25);
        conventional = 1'b0;
        hold = 8'd1;
        @(row_begin);
        wait_clock(10);
        hold = 8'd0;
        @(row_begin);
        wait_clock(70);
        hold = 8'd82;
        @(row_begin);

        // inputs set a quarter clock before a row starts count in that row,
        // and changes a quarter clock after it wait for the next one
        wait_row_end();
        gain_x4 = 1'b1;
        conventional = 1'b1;
        hold = 8'd5;
        @(row_begin);
        #(PERIOD / 4);
        gain_x4 = 1'b0;
        conventional = 1'b0;
        hold = 8'd30;
        @(row_begin);
        wait_row_end();
        gain_x4 = 1'b1;
        @(row_begin);
        #(PERIOD / 4);
        gain_x4 = 1'b0;
        hold = 8'd82;
        @(row_begin);

        // asynchronous reset in mid-row, released into conventional x4
        wait_clock(50);
        #7ns rst_n = 1'b0;
        #1ns check_reset_state("1 ns after rst_n fell");
        gain_x4 = 1'b1;
        conventional = 1'b1;
        hold = 8'd20;
        repeat (3) @(posedge clk);
        #(PERIOD * 0.6) rst_n = 1'b1;
        repeat (4) @(row_begin);
        wait_clock(5);

        // coverage
        check(default_rows > 0 && conventional_rows > 0, "both sample orders were run");
        check(x1_rows > 0 && x4_rows > 0, "both gains were run");
        check(valid_clocks > 0, "valid was never high");

        summary();
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1);
        $finish(0);
    end

    // WATCHDOG
    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $display("FAIL watchdog after %0d clocks", WATCHDOG_CLOCKS);
        failures++;
        summary();
        $fatal(1);
    end

endmodule
