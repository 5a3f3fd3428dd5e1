// Co-simulation top for ngspice's d_cosim: one input and one output vector around twisq_ctrl.
// The shim maps the first node of each bracket in the .spice instance to the vector's MSB.

`timescale 1ps / 1ps

module twisq_logic (
    input  logic [3:0]  pins_in,
    output logic [10:0] pins_out
);

    logic       ramp_rst, range_sel, valid, code_range;
    logic [6:0] code;

    twisq_ctrl ctrl (
        .CLK       (pins_in[3]),
        .RST_N     (pins_in[2]),
        .CMP       (pins_in[1]),
        .RANGE     (pins_in[0]),
        .RAMP_RST  (ramp_rst),
        .RANGE_SEL (range_sel),
        .CODE      (code),
        .VALID     (valid),
        .CODE_RANGE(code_range)
    );

    // CODE goes out LSB first
    assign pins_out = {ramp_rst, range_sel, code[0], code[1], code[2], code[3], code[4], code[5],
                       code[6], valid, code_range};

endmodule
