// Cosimulation wrapper of the trim search
`timescale 1ns / 1ps

// d_cosim maps the first node of each SPICE vector to the most significant bit
module cal_cosim (
    input  logic [2:0] inputs,
    output logic [5:0] outputs
);

    cal core (
        .clk      (inputs[2]),
        .rst      (inputs[1]),
        .cmp      (inputs[0]),
        .trim     (outputs[5:1]),
        .cal_done (outputs[0])
    );

endmodule
