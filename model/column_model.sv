// Real-number model of one column: follower, CDS pair with its plate couplings, switched-capacitor amplifier and hold.
`timescale 1ns/1ps

module column_model #(
    // follower and capacitors
    parameter real A_SF_X1      = 0.84,      // PD to COL slope over the x1 range
    parameter real A_SF_X4      = 0.84,      // PD to COL slope over the x4 range
    parameter real COL_RESET    = 1.5,       // column level with PD at its reset level (V)
    parameter real CS           = 500e-15,   // Csig and Crst (F)
    parameter real CP           = 0.75e-15,  // coupling between the column-side plates (F)
    parameter real CX_RST       = 0.0,       // Crst's plate to INP, the other summing node (F)
    parameter real CX_SIG       = 0.0,       // Csig's plate to INN (F)
    parameter real CCOL_RST     = 0.0,       // Crst's plate to COL (F)
    parameter real CCOL_SIG     = 0.0,       // Csig's plate to COL (F)
    parameter real CTOT_RST     = CS + CP,   // every capacitance on Crst's plate, CS and CP included (F)
    parameter real CTOT_SIG     = CS + CP,   // the same for Csig's plate (F)
    parameter real CF_X4        = 105e-15,   // Cf4 with its drawn wiring (F)
    parameter real CF_X1        = 420e-15,   // Cf4 and Cf1 together (F)
    // amplifier
    parameter real LOOP_GAIN_X4 = 1.6e3,     // loop gain at low frequency, x4
    parameter real LOOP_GAIN_X1 = 4.3e3,     // loop gain at low frequency, x1
    parameter real TAU_X4       = 150e-9,    // transfer time constant, x4 (s)
    parameter real TAU_X1       = 80e-9,     // transfer time constant, x1 (s)
    parameter real SLEW         = 5e6,       // differential output slew rate (V/s)
    parameter real TAU_AZ       = 60e-9,     // auto-zero loop time constant (s)
    // column line
    parameter real C_LINE       = 1e-12,     // column line as the plates see it when they reconnect (F)
    parameter real TAU_COL      = 0.0,       // column's return after the plates reconnect, 0 for none (s)
    // what remains in our order, as column volts per volt
    parameter real JUMP_SIG     = 0.0,       // Csig's plate jump as its switch opens, per volt of signal
    parameter real JUMP_SIG_DARK = 0.0,      // the same per volt of the pixel's reset level
    parameter real JUMP_RST     = 0.0,       // Crst's plate jump as its switch opens, per volt of column
    parameter real INJECTION    = 0.0,       // rest of the switch charge against the column level
    parameter real CM_MOVE      = 0.0,       // summing-node common mode against the column level
    parameter real PREVIOUS_ROW = 0.0,       // held output left by the previous row's column step
    // temporal noise
    parameter real NOISE        = 0.0,       // at the pixel node, RMS (V)
    parameter int  SEED         = 1
) (
    input  logic rs,
    input  logic prst,
    input  logic s_rst,
    input  logic s_sig,
    input  logic az,
    input  logic xfer,
    input  logic g1,
    input  real  pd_reset,                   // pixel node after its reset
    input  real  pd_signal,                  // pixel node at the end of exposure
    input  real  offset,                     // this pixel's follower offset at COL
    input  logic noisy,                      // add temporal noise to this read
    output real  held                        // OUTP - OUTN
);

    // STATE
    real column;                             // level the follower drives COL to
    real kick;                               // COL's distance from it when the plates last reconnected
    realtime kick_time;
    real column_seen;                        // COL when the plates were last brought up to date
    real sig_plate;                          // column-side plate of Csig
    real rst_plate;                          // column-side plate of Crst
    logic sig_on, rst_on, merged;            // switch states the plates last saw
    real held_before;                        // previous row's held output
    real step_before;                        // previous row's column step
    real column_at_sig;
    real column_at_rst;
    realtime az_start;
    realtime xfer_start;
    realtime sig_end;
    int seed = SEED;

    initial begin
        column = COL_RESET;
        kick = 0.0;
        kick_time = 0;
        column_seen = COL_RESET;
        sig_plate = COL_RESET;
        rst_plate = COL_RESET;
        {sig_on, rst_on, merged} = 3'b000;
        held = 0.0;
        held_before = 0.0;
        step_before = 0.0;
        column_at_sig = COL_RESET;
        column_at_rst = COL_RESET;
    end

    // FOLLOWER
    function automatic real follower(input real pd);
        real slope;
        slope = g1 ? A_SF_X1 : A_SF_X4;
        return COL_RESET + offset + slope * (pd - pd_reset);
    endfunction

    // COLUMN LINE
    // The follower brings COL back from a plate's kick with TAU_COL. The block run reads it
    // where the plates pull COL up and the load alone brings it back down, the slower of the two
    // directions, and the model takes it for both.
    function automatic real column_now();
        if (TAU_COL <= 0.0)
            return column;
        return column + kick * $exp(-(($realtime - kick_time) * 1e-9) / TAU_COL);
    endfunction

    // PLATES
    // Charge conservation on each floating plate: CTOT times its move equals the couplings
    // times the moves of the nodes around it. Cs ends on a summing node, which auto-zero holds
    // while the plates sample, so it counts as a fixed capacitance.
    // In our order Csig floats alone while the column and Crst rise from VS to VR, which is the
    // reference's equation 16 with COL's coupling beside Cp: Csig keeps
    // 1 - (CP + CCOL_SIG)/CTOT_SIG of the step, Cs/(Cs + Cp) with Cp alone. The reference writes
    // Cp/Cs for the floating plate's move, and its equation 17 then prints (Cs + Cp)/Cs, the
    // reciprocal of the conserved charge's Cs/(Cs + Cp), which would put the gain 2 Cp/Cs high.
    // In the conventional order the plates float with the previous row's crowbar level, and the
    // same two equations give the reference's equations 9 (plates starting from the previous
    // row's samples) and 12 (from its crowbar level), with the column's couplings added.
    task automatic float_plates(input real column_move, input real sig_move, input real rst_move);
        real right_sig, right_rst, det;
        if (merged)
            return;
        if (!sig_on && !rst_on) begin
            right_sig = CCOL_SIG * column_move;
            right_rst = CCOL_RST * column_move;
            det = CTOT_SIG * CTOT_RST - CP * CP;
            sig_plate = sig_plate + (CTOT_RST * right_sig + CP * right_rst) / det;
            rst_plate = rst_plate + (CTOT_SIG * right_rst + CP * right_sig) / det;
        end else if (!sig_on) begin
            sig_plate = sig_plate + (CCOL_SIG * column_move + CP * rst_move) / CTOT_SIG;
        end else if (!rst_on) begin
            rst_plate = rst_plate + (CCOL_RST * column_move + CP * sig_move) / CTOT_RST;
        end
    endtask

    // Plates on the column follow COL, its steps and its return alike, and the floating ones
    // move through their couplings. Every event first brings the plates up to the present.
    task automatic follow();
        real level, move, old_sig, old_rst;
        level = column_now();
        move = level - column_seen;
        column_seen = level;
        if (merged && !xfer)
            merged = 1'b0;
        if (merged) begin
            sig_plate = sig_plate + (CCOL_SIG + CCOL_RST) * move / (CTOT_SIG + CTOT_RST - 2.0 * CP);
            rst_plate = sig_plate;
            return;
        end
        old_sig = sig_plate;
        old_rst = rst_plate;
        if (sig_on) sig_plate = level;
        if (rst_on) rst_plate = level;
        float_plates(move, sig_plate - old_sig, rst_plate - old_rst);
    endtask

    task automatic move_column(input real level);
        follow();
        column = level;
        follow();
    endtask

    // Plates reconnecting share their charge with the column line, so COL jumps and the
    // follower brings it back.
    task automatic reconnect(input logic sig_new, input logic rst_new);
        real charge, capacitance;
        follow();
        charge = C_LINE * column_seen;
        capacitance = C_LINE;
        if (sig_new && !sig_on) begin
            charge += (CTOT_SIG - CCOL_SIG) * sig_plate;
            capacitance += CTOT_SIG - CCOL_SIG;
        end
        if (rst_new && !rst_on) begin
            charge += (CTOT_RST - CCOL_RST) * rst_plate;
            capacitance += CTOT_RST - CCOL_RST;
        end
        if (TAU_COL > 0.0) begin
            kick = charge / capacitance - column;
            kick_time = $realtime;
        end
        sig_on = sig_new;
        rst_on = rst_new;
        follow();
    endtask

    // A plate leaving the column takes the column's present level and its switch's charge.
    // Csig's jump is curved over the column range, so it is taken as a slope at the pixel's
    // reset level and a chord over the signal below it.
    task automatic open_switches(input logic sig_new, input logic rst_new);
        real jump, reset_level;
        reset_level = follower(pd_reset);
        follow();
        if (sig_on && !sig_new) begin
            sig_on = 1'b0;
            jump = JUMP_SIG_DARK * (reset_level - COL_RESET) + JUMP_SIG * (sig_plate - reset_level);
            sig_plate += jump;
            if (!rst_on) rst_plate += CP * jump / CTOT_RST;
        end
        if (rst_on && !rst_new) begin
            rst_on = 1'b0;
            jump = JUMP_RST * (rst_plate - COL_RESET);
            rst_plate += jump;
            if (!sig_on) sig_plate += CP * jump / CTOT_SIG;
        end
    endtask

    task automatic drive_plates();
        if (merged && !xfer)
            merged = 1'b0;
        open_switches(s_sig, s_rst);
        if ((s_sig && !sig_on) || (s_rst && !rst_on))
            reconnect(s_sig || sig_on, s_rst || rst_on);
    endtask

    // COLUMN
    // g1 changes on the clock edge that raises rs, so the column is taken a nanosecond later
    always @(posedge rs) begin
        #1;
        drive_plates();
        move_column(follower(pd_signal));
    end

    always @(posedge prst) move_column(follower(pd_reset));

    // SWITCHES
    always @(s_sig or s_rst) drive_plates();

    always @(negedge s_sig) begin
        sig_end = $realtime;
        column_at_sig = column;
    end

    always @(negedge s_rst) column_at_rst = column;
    always @(posedge az) az_start = $realtime;

    // SETTLING
    // The output slews until its error is SLEW times tau, then settles exponentially.
    function automatic real unsettled(input real step, input real time_s, input real tau);
        real size, linear, slewing;
        size = (step < 0.0) ? -step : step;
        linear = SLEW * tau;
        if (size <= linear)
            return step * $exp(-time_s / tau);
        slewing = (size - linear) / SLEW;
        if (time_s < slewing)
            return step * (size - SLEW * time_s) / size;
        return step * linear / size * $exp(-(time_s - slewing) / tau);
    endfunction

    // TRANSFER
    // The crowbar shorts the plates at their charge-weighted mean. The charge each summing node
    // then takes is Cs times its own plate's move plus the other plate's coupling times that
    // plate's move, so the crossed couplings take (CX_RST + CX_SIG)/2 off Cs.
    always @(posedge xfer) begin
        real cf, loop_gain, tau, slope, target, error, memory, start, mean, charge;
        cf = g1 ? CF_X1 : CF_X4;
        loop_gain = g1 ? LOOP_GAIN_X1 : LOOP_GAIN_X4;
        tau = g1 ? TAU_X1 : TAU_X4;
        slope = g1 ? A_SF_X1 : A_SF_X4;
        xfer_start = $realtime;
        open_switches(s_sig, s_rst);

        // charge onto Cf
        if (sig_on || rst_on) begin
            mean = column_now();
        end else begin
            mean = ((CTOT_SIG - CP) * sig_plate + (CTOT_RST - CP) * rst_plate) / (CTOT_SIG + CTOT_RST - 2.0 * CP);
        end
        charge = CS * (rst_plate - sig_plate) + CX_RST * (mean - rst_plate) - CX_SIG * (mean - sig_plate);
        target = charge / cf / (1.0 + 1.0 / loop_gain);

        // remaining error terms
        // The rest of the switch charge against the column is taken at the pixel's reset level,
        // so it adds an offset a pixel and no gain. The summing nodes are pushed at clock 5 from
        // the signal level.
        error = INJECTION * (column_at_rst - COL_RESET) + CM_MOVE * (column_at_sig - COL_RESET)
                + PREVIOUS_ROW * step_before;
        if (noisy && NOISE > 0.0)
            error = error + NOISE * slope * (CS / (CS + CP)) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        memory = held_before * $exp(-((sig_end - az_start) * 1e-9) / TAU_AZ);
        target = target + (CS / cf) * error / (1.0 + 1.0 / loop_gain) + memory;

        sig_plate = mean;
        rst_plate = mean;
        merged = !sig_on && !rst_on;
        step_before = column_at_rst - column_at_sig;
        held_before = target;

        // the output leaves the auto-zero level and settles while xfer is high
        start = 0.0;
        held = start;
        while (xfer) begin
            #20;
            held = target - unsettled(target - start, ($realtime - xfer_start) * 1e-9, tau);
        end
    end

endmodule
