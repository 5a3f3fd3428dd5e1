// Co-simulation top of the I/Q pair's control for ngspice's d_cosim: one input and one output vector.
// The shim maps the first node of each bracket in the .spice instance to the vector's MSB.

`timescale 1ps / 1ps

module twisq_logic_iq (
    input  logic [4:0]  pins_in,
    output logic [17:0] pins_out
);

    logic       ramp_rst, range_sel, valid, code_range;
    logic [6:0] code_i, code_q;

    twisq_ctrl_iq ctrl (
        .CLK       (pins_in[4]),
        .RST_N     (pins_in[3]),
        .CMP_I     (pins_in[2]),
        .CMP_Q     (pins_in[1]),
        .RANGE     (pins_in[0]),
        .RAMP_RST  (ramp_rst),
        .RANGE_SEL (range_sel),
        .CODE_I    (code_i),
        .CODE_Q    (code_q),
        .VALID     (valid),
        .CODE_RANGE(code_range)
    );

    // both codes go out LSB first
    assign pins_out = {ramp_rst, range_sel,
                       code_i[0], code_i[1], code_i[2], code_i[3], code_i[4], code_i[5], code_i[6],
                       code_q[0], code_q[1], code_q[2], code_q[3], code_q[4], code_q[5], code_q[6],
                       valid, code_range};

endmodule
