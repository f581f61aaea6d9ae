// Row sequencer wrapped for ngspice d_cosim with one input and one output vector.
`timescale 1ns/1ps

module sequencer_cosim #(
    parameter int HOLD = 82
) (
    input  logic [3:0] controls,            // clk rst_n gain_x4 conventional
    output logic [9:0] switches             // rs prst s_rst s_sig az xfer cm1 cm2 g1 valid
);

    cds_sequencer sequencer (
        .clk          (controls[3]),
        .rst_n        (controls[2]),
        .gain_x4      (controls[1]),
        .conventional (controls[0]),
        .hold         (8'(HOLD)),
        .rs           (switches[9]),
        .prst         (switches[8]),
        .s_rst        (switches[7]),
        .s_sig        (switches[6]),
        .az           (switches[5]),
        .xfer         (switches[4]),
        .cm1          (switches[3]),
        .cm2          (switches[2]),
        .g1           (switches[1]),
        .valid        (switches[0])
    );

endmodule
