// Self-checking bench of the row sequencer with column models behind it.
`timescale 1ns/1ps

module sequencer_check;

    localparam realtime PERIOD = 100ns;
    localparam int START_EDGES = 3;         // rows start on the third edge after release
    localparam int HOLD_START = 78;
    localparam int OUTPUTS = 10;
    localparam int COLUMNS = 4;
    localparam int WATCHDOG_CLOCKS = 20000;
    localparam int ROW_CLOCKS_MAX = HOLD_START + 256;

    // MODEL PARAMETERS
    // Cp is several times the drawn value, so the two orders differ by
    // millivolts. The loop gains stay low enough that their term is far above
    // the tolerance. The time constants are short enough that the held value
    // is the settled target to the last bit, and the error terms are off.
    localparam real CS = 500e-15;
    localparam real CP = 5e-15;
    localparam real CF_X4 = 105e-15;
    localparam real CF_X1 = 420e-15;
    localparam real A_SF = 0.84;
    localparam real COL_RESET = 1.5;
    localparam real LOOP_GAIN_X4 = 2e3;
    localparam real LOOP_GAIN_X1 = 5e3;
    localparam real TAU = 1e-12;
    localparam real SLEW = 1e15;
    localparam real TAU_AZ = 1e-9;
    localparam real VRST = 2.6;
    localparam real BRIGHT_X1 = 0.5;        // pixel-node steps below VRST
    localparam real BRIGHT_X4 = 0.2;
    localparam real TOLERANCE = 1e-6;       // relative, on the held output
    localparam real FLOOR = 1e-9;           // absolute, for dark pixels (V)
    localparam real ROUNDING = 1e-12;       // offset left in our order by rounding alone (V)
    localparam real VISIBLE = 1e-5;         // least dependence of the conventional order (V)

    // SEQUENCER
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

    // COLUMNS
    real  pd_signal [COLUMNS];
    real  offset [COLUMNS];
    real  held [COLUMNS];

    for (genvar c = 0; c < COLUMNS; c++) begin : column
        column_model #(
            .A_SF_X1(A_SF), .A_SF_X4(A_SF), .COL_RESET(COL_RESET),
            .CS(CS), .CP(CP), .CF_X4(CF_X4), .CF_X1(CF_X1),
            .LOOP_GAIN_X4(LOOP_GAIN_X4), .LOOP_GAIN_X1(LOOP_GAIN_X1),
            .TAU_X4(TAU), .TAU_X1(TAU), .SLEW(SLEW), .TAU_AZ(TAU_AZ),
            .INJECTION(0.0), .CM_MOVE(0.0), .PREVIOUS_ROW(0.0),
            .NOISE(0.0), .SEED(1 + c)
        ) model (
            .rs, .prst, .s_rst, .s_sig, .az, .xfer, .g1,
            .pd_reset(VRST), .pd_signal(pd_signal[c]), .offset(offset[c]), .noisy(1'b0),
            .held(held[c])
        );
    end

    // OUTPUT VECTOR
    // Bit order: rs prst s_rst s_sig az xfer cm1 cm2 g1 valid.
    typedef enum int {RS, PRST, S_RST, S_SIG, AZ, XFER, CM1, CM2, G1, VALID} output_index;
    string output_name [OUTPUTS] = '{"rs", "prst", "s_rst", "s_sig", "az", "xfer", "cm1", "cm2", "g1", "valid"};

    wire [OUTPUTS-1:0] actual = {valid, g1, cm2, cm1, xfer, az, s_sig, s_rst, prst, rs};

    // CHECK COUNTERS
    typedef enum int {
        RESET_STATE, SCHEDULE, PAIRS, GAPS, ROW_SETTINGS, VALID_WINDOW, CMFB,
        ROW_LENGTH, GLITCHES, COVERAGE, HELD_OUTPUT, INDEPENDENCE, GROUPS
    } check_group;
    string group_name [GROUPS] = '{
        "reset state", "row schedule", "pair overlap", "pair gaps", "row settings",
        "valid window", "CMFB windows", "row length", "glitches", "coverage",
        "held output", "independence"
    };

    int ref_clock = -1;                     // clock number in the row, -1 in reset
    int ref_rows = 0;                       // rows started since reset
    int checks = 0;
    int failures = 0;
    int group_checks [GROUPS];
    int group_failures [GROUPS];

    initial
        for (int g = 0; g < GROUPS; g++) begin
            group_checks[g] = 0;
            group_failures[g] = 0;
        end

    task automatic check(input check_group group, input bit condition, input string message);
        checks++;
        group_checks[group]++;
        if (!condition) begin
            failures++;
            group_failures[group]++;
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
    int resets = 0;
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

    always @(negedge rst_n) resets++;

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
    localparam int HISTORY = 8;

    bit checking = 1'b0;
    int valid_clocks = 0;
    logic [OUTPUTS-1:0] history [HISTORY];  // history[k] is the vector k clocks ago
    logic [OUTPUTS-1:0] previous_expected;

    task automatic check_pair(input output_index first, input output_index second);
        bit overlap = actual[first] && (actual[second] || history[1][second]);
        bit reverse = actual[second] && history[1][first];
        check(PAIRS, !overlap && !reverse,
              $sformatf("%s and %s without one clock between them", output_name[first], output_name[second]));
    endtask

    // When second rises, first must have fallen exactly gap clocks before it.
    // The history is short, so gaps of more than six clocks are left to the
    // row schedule.
    task automatic check_gap(input output_index first, input output_index second, input int gap);
        bit fell = history[gap + 1][first] === 1'b1;
        for (int k = 0; k <= gap; k++)
            fell = fell && actual[first] === 1'b0 && history[k][first] === 1'b0;
        if (actual[second] && !history[1][second])
            check(GAPS, fell, $sformatf("%s rose without the %0d-clock gap after %s fell",
                                        output_name[second], gap, output_name[first]));
    endtask

    always @(negedge clk) if (checking) begin
        logic [OUTPUTS-1:0] expected;
        bit running;

        expected = expected_outputs(rst_n ? ref_clock : -1);
        running = rst_n && ref_clock >= 0;
        history[0] = actual;

        for (int i = 0; i < OUTPUTS; i++) begin
            check(SCHEDULE, !$isunknown(actual[i]), $sformatf("%s is %b", output_name[i], actual[i]));
            check(SCHEDULE, actual[i] === expected[i],
                  $sformatf("%s is %b, table gives %b", output_name[i], actual[i], expected[i]));
            if (actual[i] !== history[1][i])
                check(SCHEDULE, expected[i] !== previous_expected[i],
                      $sformatf("%s edge at a clock where the table has none", output_name[i]));
        end

        if (running) begin
            check_pair(XFER, AZ);
            check_pair(XFER, S_SIG);
            check_pair(XFER, S_RST);
            check_pair(XFER, PRST);
            check_pair(PRST, S_SIG);

            // the first row after reset starts with xfer already low
            if (ref_rows > 1) begin
                check_gap(XFER, AZ, 1);
                check_gap(XFER, S_SIG, 5);
                if (!ref_conventional)
                    check_gap(XFER, S_RST, 5);
            end
            check_gap(AZ, XFER, 1);
            check_gap(S_SIG, PRST, 1);
            check_gap(S_RST, XFER, 2);

            // the CMFB preset holds both phases through the first two rows
            if (ref_rows > 2) begin
                check_pair(CM1, CM2);
                check_gap(CM1, CM2, 1);
                check(CMFB, !((cm1 || cm2) && ref_clock >= 8), "CMFB refresh after clock 7");
            end else begin
                check(CMFB, cm1 && cm2, "CMFB preset released within the first two rows");
                check(VALID_WINDOW, !valid, "valid within the first two rows after reset");
            end
            check(CMFB, !((cm1 || cm2) && valid), "CMFB refresh while valid is high");
            if (valid === 1'b1)
                valid_clocks++;
        end

        for (int k = HISTORY - 1; k > 0; k--)
            history[k] = history[k - 1];
        previous_expected = expected;
    end

    // ROW SETTINGS
    // Watches one row through the outputs alone and compares it with the gain,
    // order and hold that the stimulus meant for it. Call it at row_begin.
    task automatic watch_row(input bit x4, input bit conv, input int hold_clocks);
        int session = resets;
        bit first_rows = ref_rows <= 2;
        int length = 0;
        int rst_first = -1;
        int rst_count = 0;
        int valid_first = -1;
        int valid_count = 0;
        int g1_wrong = 0;
        int cm1_first = -1;
        int cm1_count = 0;
        int cm2_first = -1;
        int cm2_count = 0;
        bit transferred = 1'b0;
        string label = $sformatf("row %0d (%s, %s, hold %0d)", ref_rows,
                                 x4 ? "x4" : "x1", conv ? "conventional" : "ours", hold_clocks);

        for (int clock = 0; clock < ROW_CLOCKS_MAX; clock++) begin
            @(negedge clk);
            if (resets != session || !rst_n)
                return;
            if (transferred && !xfer)
                break;
            length++;
            transferred = transferred || xfer;
            if (s_rst && rst_first < 0) rst_first = clock;
            if (valid && valid_first < 0) valid_first = clock;
            if (cm1 && cm1_first < 0) cm1_first = clock;
            if (cm2 && cm2_first < 0) cm2_first = clock;
            rst_count += s_rst;
            valid_count += valid;
            cm1_count += cm1;
            cm2_count += cm2;
            g1_wrong += g1 !== !x4;
        end

        check(ROW_SETTINGS, length == HOLD_START + hold_clocks,
              $sformatf("%s lasted %0d clocks", label, length));
        check(ROW_SETTINGS, rst_first == (conv ? 31 : 5) && rst_count == (conv ? 15 : 41),
              $sformatf("%s closed s_rst at clock %0d for %0d clocks", label, rst_first, rst_count));
        check(ROW_SETTINGS, g1_wrong == 0, $sformatf("%s had the wrong g1 for %0d clocks", label, g1_wrong));

        if (first_rows)
            check(VALID_WINDOW, valid_count == 0, $sformatf("%s raised valid in the first two rows", label));
        else
            check(VALID_WINDOW, valid_count == hold_clocks && (hold_clocks == 0 || valid_first == HOLD_START),
                  $sformatf("%s had valid from clock %0d for %0d clocks", label, valid_first, valid_count));

        if (first_rows)
            check(CMFB, cm1_count == length && cm2_count == length,
                  $sformatf("%s released the CMFB preset", label));
        else
            check(CMFB, cm1_first == 1 && cm1_count == 3 && cm2_first == 5 && cm2_count == 3,
                  $sformatf("%s refreshed cm1 from %0d for %0d and cm2 from %0d for %0d clocks",
                            label, cm1_first, cm1_count, cm2_first, cm2_count));
    endtask

    task automatic next_row(input bit x4, input bit conv, input int hold_clocks);
        @(row_begin);
        fork
            watch_row(x4, conv, hold_clocks);
        join_none
    endtask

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
            check(ROW_LENGTH, edge_count - last_rise == clocks_since_rise,
                  $sformatf("rs rose after %0d clocks, expected %0d", edge_count - last_rise, clocks_since_rise));
        last_rise = edge_count;
        clocks_since_rise = 0;
    end

    // GLITCHES
    // Every output change must follow a rising clock edge, unless reset caused it.
    realtime last_edge = 0;

    always @(posedge clk) last_edge = $realtime;

    always @(actual) if (checking && rst_n)
        check(GLITCHES, $realtime - last_edge < 1ns, "output changed away from a clock edge");

    // HELD OUTPUT
    // Expected values follow the charge on the column-side plates step by step.
    // K is the share of one plate's step that Cp puts on the floating other.
    localparam real K = CP / (CS + CP);

    real crowbar [COLUMNS];                 // both plates after the previous row's transfer
    real row_step [COLUMNS];                // pixel node below VRST at the end of exposure
    real row_offset [COLUMNS];              // follower offset at COL
    real out [COLUMNS];
    real expected_held [COLUMNS];

    function automatic real column_level(input real step, input real pixel_offset);
        return COL_RESET + pixel_offset - A_SF * step;
    endfunction

    task automatic expect_held(input bit conv, input bit x4);
        real cf, loop_gain, level_signal, level_reset, floating_rst, plate_sig, plate_rst;
        cf = x4 ? CF_X4 : CF_X1;
        loop_gain = x4 ? LOOP_GAIN_X4 : LOOP_GAIN_X1;
        for (int c = 0; c < COLUMNS; c++) begin
            level_signal = column_level(row_step[c], row_offset[c]);
            level_reset = column_level(0.0, row_offset[c]);
            if (conv) begin
                // Crst floats from the crowbar while Csig takes VS, then Csig
                // floats while Crst takes VR
                floating_rst = crowbar[c] + K * (level_signal - crowbar[c]);
                plate_sig = level_signal + K * (level_reset - floating_rst);
                plate_rst = level_reset;
                expected_held[c] = (CS / cf) * (plate_rst - plate_sig) / (1.0 + 1.0 / loop_gain);
            end else begin
                // both plates take VS, then Csig floats while Crst takes VR
                plate_sig = level_signal + K * (level_reset - level_signal);
                plate_rst = level_reset;
                expected_held[c] = (CS / cf) * (1.0 - K) * A_SF * row_step[c] / (1.0 + 1.0 / loop_gain);
            end
            crowbar[c] = 0.5 * (plate_sig + plate_rst);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // One row through the model: inputs are set in the hold of the row before
    // and the outputs are read one clock into this row's hold.
    task automatic model_row(input bit conv, input bit x4);
        string label = $sformatf("%s %s row", conv ? "conventional" : "our", x4 ? "x4" : "x1");
        conventional = conv;
        gain_x4 = x4;
        hold = 8'd20;
        for (int c = 0; c < COLUMNS; c++) begin
            pd_signal[c] = VRST - row_step[c];
            offset[c] = row_offset[c];
        end
        next_row(x4, conv, 20);
        @(posedge valid);
        @(posedge clk);
        #(PERIOD / 4);
        expect_held(conv, x4);
        for (int c = 0; c < COLUMNS; c++) begin
            out[c] = held[c];
            check(HELD_OUTPUT,
                  magnitude(out[c] - expected_held[c]) <= TOLERANCE * magnitude(expected_held[c]) + FLOOR,
                  $sformatf("%s, column %0d held %.9f V, charge equations give %.9f V",
                            label, c, out[c], expected_held[c]));
        end
    endtask

    // Columns 0 and 1 read the same pixel after a dark and a bright one, and
    // columns 2 and 3 repeat them with a follower offset that changes by row.
    localparam real OFFSET_BEFORE = 12e-3;
    localparam real OFFSET_NOW = -23e-3;

    function automatic real difference(input int first, input int second);
        return magnitude(out[first] - out[second]);
    endfunction

    task automatic model_pair(input bit conv, input bit x4, input bit bright);
        real full = x4 ? BRIGHT_X4 : BRIGHT_X1;
        string label = $sformatf("%s after dark and bright, %s %s", bright ? "bright" : "dark",
                                 conv ? "conventional" : "ours", x4 ? "x4" : "x1");
        for (int c = 0; c < COLUMNS; c++) begin
            row_step[c] = c % 2 ? full : 0.0;
            row_offset[c] = c < 2 ? 0.0 : OFFSET_BEFORE;
        end
        model_row(conv, x4);
        for (int c = 0; c < COLUMNS; c++) begin
            row_step[c] = bright ? full : 0.0;
            row_offset[c] = c < 2 ? 0.0 : OFFSET_NOW;
        end
        model_row(conv, x4);

        if (conv) begin
            check(INDEPENDENCE, difference(0, 1) > VISIBLE,
                  $sformatf("%s: the previous row moved the output by only %.3g V", label, difference(0, 1)));
            check(INDEPENDENCE, difference(0, 2) > VISIBLE,
                  $sformatf("%s: the offset moved the output by only %.3g V", label, difference(0, 2)));
            check(INDEPENDENCE, difference(1, 3) > VISIBLE,
                  $sformatf("%s: the offset moved the output by only %.3g V", label, difference(1, 3)));
        end else begin
            check(INDEPENDENCE, out[0] == out[1],
                  $sformatf("%s: the previous row moved the output by %.3g V", label, difference(0, 1)));
            check(INDEPENDENCE, difference(0, 2) <= ROUNDING,
                  $sformatf("%s: the offset moved the output by %.3g V", label, difference(0, 2)));
            check(INDEPENDENCE, difference(1, 3) <= ROUNDING,
                  $sformatf("%s: the offset moved the output by %.3g V", label, difference(1, 3)));
        end
    endtask

    // STIMULUS
    task automatic wait_clock(input int clock);
        for (int i = 0; i < ROW_CLOCKS_MAX; i++) begin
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
        $display("checks by group:");
        for (int g = 0; g < GROUPS; g++)
            $display("  %-14s %6d checks, %0d failed", group_name[g], group_checks[g], group_failures[g]);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endtask

    task automatic check_reset_state(input string when);
        logic [OUTPUTS-1:0] expected = expected_outputs(-1);
        for (int i = 0; i < OUTPUTS; i++)
            check(RESET_STATE, actual[i] === expected[i],
                  $sformatf("%s is %b %s, reset state is %b", output_name[i], actual[i], when, expected[i]));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        for (int c = 0; c < COLUMNS; c++) begin
            pd_signal[c] = VRST;
            offset[c] = 0.0;
        end
        rst_n = 1'b0;
        #1ns;
        check_reset_state("at power-up");
        for (int k = 0; k < HISTORY; k++)
            history[k] = actual;
        previous_expected = expected_outputs(-1);
        checking = 1'b1;

        // our order, x1, hold 82
        repeat (4) @(posedge clk);
        #(PERIOD * 0.3) rst_n = 1'b1;
        repeat (4) next_row(1'b0, 1'b0, 82);

        // gain change in mid-row, x4 from the next row
        wait_clock(30);
        gain_x4 = 1'b1;
        next_row(1'b1, 1'b0, 82);

        // order change while s_rst differs, hold change during transfer
        wait_clock(10);
        conventional = 1'b1;
        wait_clock(60);
        hold = 8'd20;
        next_row(1'b1, 1'b1, 20);

        // gain change while valid is high, hold cut below the present clock
        wait_clock(90);
        gain_x4 = 1'b0;
        hold = 8'd3;
        next_row(1'b0, 1'b1, 3);

        // shortest holds
        wait_clock(25);
        conventional = 1'b0;
        hold = 8'd1;
        next_row(1'b0, 1'b0, 1);
        wait_clock(10);
        hold = 8'd0;
        next_row(1'b0, 1'b0, 0);
        wait_clock(70);
        hold = 8'd82;
        next_row(1'b0, 1'b0, 82);

        // inputs set a quarter clock before a row starts count in that row,
        // and changes a quarter clock after it wait for the next one
        wait_row_end();
        gain_x4 = 1'b1;
        conventional = 1'b1;
        hold = 8'd5;
        next_row(1'b1, 1'b1, 5);
        #(PERIOD / 4);
        gain_x4 = 1'b0;
        conventional = 1'b0;
        hold = 8'd30;
        next_row(1'b0, 1'b0, 30);
        wait_row_end();
        gain_x4 = 1'b1;
        next_row(1'b1, 1'b0, 30);
        #(PERIOD / 4);
        gain_x4 = 1'b0;
        hold = 8'd82;
        next_row(1'b0, 1'b0, 82);

        // asynchronous reset in mid-row, released into conventional x4
        wait_clock(50);
        #7ns rst_n = 1'b0;
        #1ns check_reset_state("1 ns after rst_n fell");
        gain_x4 = 1'b1;
        conventional = 1'b1;
        hold = 8'd20;
        repeat (3) @(posedge clk);
        #(PERIOD * 0.6) rst_n = 1'b1;
        repeat (4) next_row(1'b1, 1'b1, 20);
        @(posedge valid);
        #(PERIOD);

        // held output: one row in our order makes the plates known, then a
        // dark or bright row after a dark and a bright one at each gain and order
        for (int c = 0; c < COLUMNS; c++) begin
            row_step[c] = 0.0;
            row_offset[c] = 0.0;
        end
        model_row(1'b0, 1'b0);
        for (int conv = 0; conv < 2; conv++)
            for (int x4 = 0; x4 < 2; x4++)
                for (int bright = 0; bright < 2; bright++)
                    model_pair(conv, x4, bright);
        wait_clock(5);

        // coverage
        check(COVERAGE, default_rows > 0 && conventional_rows > 0, "both sample orders were run");
        check(COVERAGE, x1_rows > 0 && x4_rows > 0, "both gains were run");
        check(COVERAGE, valid_clocks > 0, "valid was never high");

        summary();
        $finish(0);
    end

    // WATCHDOG
    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        $display("FAIL watchdog after %0d clocks", WATCHDOG_CLOCKS);
        failures++;
        summary();
        $fatal(1, "watchdog");
    end

endmodule
