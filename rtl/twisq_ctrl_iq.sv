// twisq_ctrl for the I/Q pair, with the pair's port names (the flow's top)

`timescale 1ps / 1ps

module twisq_ctrl_iq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP_I,
    input  logic       CMP_Q,
    input  logic       RANGE,
    output logic       RAMP_RST,
    output logic       RANGE_SEL,
    output logic [6:0] CODE_I,
    output logic [6:0] CODE_Q,
    output logic       VALID,
    output logic       CODE_RANGE
);

    twisq_ctrl #(.COMPARATORS(2)) ctrl (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .CMP       ({CMP_Q, CMP_I}),
        .RANGE     (RANGE),
        .RAMP_RST  (RAMP_RST),
        .RANGE_SEL (RANGE_SEL),
        .CODE      ({CODE_Q, CODE_I}),
        .VALID     (VALID),
        .CODE_RANGE(CODE_RANGE)
    );

endmodule
