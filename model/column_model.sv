// Real-number model of one column: follower, CDS pair with Cp, switched-capacitor amplifier and hold.
`timescale 1ns/1ps

module column_model #(
    // follower and capacitors
    parameter real A_SF_X1      = 0.84,      // PD to COL slope over the x1 range
    parameter real A_SF_X4      = 0.84,      // PD to COL slope over the x4 range
    parameter real COL_RESET    = 1.5,       // column level with PD at its reset level (V)
    parameter real CS           = 500e-15,   // Csig and Crst (F)
    parameter real CP           = 0.75e-15,  // coupling between the column-side plates (F)
    parameter real CF_X4        = 105e-15,   // Cf4 with its drawn wiring (F)
    parameter real CF_X1        = 420e-15,   // Cf4 and Cf1 together (F)
    // amplifier
    parameter real LOOP_GAIN_X4 = 1.6e3,     // loop gain at low frequency, x4
    parameter real LOOP_GAIN_X1 = 4.3e3,     // loop gain at low frequency, x1
    parameter real TAU_X4       = 150e-9,    // transfer time constant, x4 (s)
    parameter real TAU_X1       = 80e-9,     // transfer time constant, x1 (s)
    parameter real SLEW         = 5e6,       // differential output slew rate (V/s)
    parameter real TAU_AZ       = 60e-9,     // auto-zero loop time constant (s)
    // what remains in our order, as column volts per volt
    parameter real INJECTION    = 0.0,       // switch charge against the column level
    parameter real CM_MOVE      = 0.0,       // summing-node common mode against the column level
    parameter real CM_RESIDUAL  = 0.0,       // common mode left by the previous row's column step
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

    localparam real K = CP / (CS + CP);      // share of a plate's step that Cp puts on the other

    // STATE
    real column;                             // column level while rs is high
    real sig_plate;                          // column-side plate of Csig
    real rst_plate;                          // column-side plate of Crst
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
        sig_plate = COL_RESET;
        rst_plate = COL_RESET;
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

    // PLATES
    // A plate on the column takes its level, a floating plate moves by K times the step of the
    // other, and the crowbar shorts Cp, so the two plates move together.
    task automatic drive_plates();
        real sig_next, rst_next;
        sig_next = sig_plate;
        rst_next = rst_plate;
        if (s_sig) sig_next = column;
        if (s_rst) rst_next = column;
        if (xfer && !s_sig && !s_rst) begin
            sig_next = 0.5 * (sig_plate + rst_plate);
            rst_next = sig_next;
        end else if (xfer) begin
            sig_next = column;
            rst_next = column;
        end else if (s_sig && !s_rst) begin
            rst_next = rst_plate + K * (sig_next - sig_plate);
        end else if (s_rst && !s_sig) begin
            sig_next = sig_plate + K * (rst_next - rst_plate);
        end
        sig_plate = sig_next;
        rst_plate = rst_next;
    endtask

    // COLUMN
    // g1 changes on the clock edge that raises rs, so the column is taken a nanosecond later
    always @(posedge rs) begin
        #1;
        column = follower(pd_signal);
        drive_plates();
    end

    always @(posedge prst) begin
        column = follower(pd_reset);
        drive_plates();
    end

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
    always @(posedge xfer) begin
        real cf, loop_gain, tau, slope, target, error, memory, start;
        cf = g1 ? CF_X1 : CF_X4;
        loop_gain = g1 ? LOOP_GAIN_X1 : LOOP_GAIN_X4;
        tau = g1 ? TAU_X1 : TAU_X4;
        slope = g1 ? A_SF_X1 : A_SF_X4;
        xfer_start = $realtime;

        // charge onto Cf
        target = (CS / cf) * (rst_plate - sig_plate) / (1.0 + 1.0 / loop_gain);

        // remaining error terms
        // Switch charge against the column is taken at the pixel's reset level, so it adds an
        // offset a pixel and no gain. The summing nodes are pushed at clock 5 from the signal level.
        error = INJECTION * (column_at_rst - COL_RESET) + CM_MOVE * (column_at_sig - COL_RESET)
                + CM_RESIDUAL * step_before;
        if (noisy && NOISE > 0.0)
            error = error + NOISE * slope * (CS / (CS + CP)) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        memory = held_before * $exp(-((sig_end - az_start) * 1e-9) / TAU_AZ);
        target = target + (CS / cf) * error / (1.0 + 1.0 / loop_gain) + memory;

        drive_plates();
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
