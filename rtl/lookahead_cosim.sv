// =============================================================================
// lookahead_cosim.sv : filter with vector ports for d_cosim
// =============================================================================
`timescale 1ns / 1ps

// vlnggen sorts the top's ports, so the pins travel as one vector each way.
// d_cosim pin k maps to the vector's bit (width - 1 - k).
module lookahead_cosim (
    input  logic [26:0] pins_in,    // clk rst_n x fn2[11:0] fd2[11:0]
    output logic [1:0]  pins_out    // s_pos s_neg
);

    lookahead_filter filter (
        .clk  (pins_in[26]),
        .rst_n(pins_in[25]),
        .x    (pins_in[24]),
        .fn2  (pins_in[23:12]),
        .fd2  (pins_in[11:0]),
        .s_pos(pins_out[1]),
        .s_neg(pins_out[0])
    );

endmodule
