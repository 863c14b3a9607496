// =============================================================================
//  posta_ctrl_cosim.v    Routed controller behind one input and one output vector
// =============================================================================

`timescale 1ns / 1ps

// d_cosim joins the top module's ports in their declared order, and the flow
// writes them sorted by name. Two ascending vectors fix the order, so that
// bit k of each vector is the k-th node of the bridge in the deck.
module posta_ctrl_cosim (
    input  wire [0:2] pins_in,
    output wire [0:5] pins_out
);

    posta_ctrl ctrl (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .mode     (pins_in[2]),
        .mode_sync(pins_out[0]),
        .rst_pre  (pins_out[1]),
        .rst_lna  (pins_out[2]),
        .rst_bpf  (pins_out[3]),
        .park     (pins_out[4]),
        .valid    (pins_out[5])
    );

endmodule
