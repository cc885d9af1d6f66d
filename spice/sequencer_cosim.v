// ------------------------------------------------------------------------------------------
// sequencer_cosim.v  synthesised sequencer as seen by d_cosim
// ------------------------------------------------------------------------------------------

module sequencer_cosim (
    input  wire [0:2]  in,
    output wire [0:16] out
);

    wire [3:0] rst, sel, cs, pix;
    wire       phi1, phi2, phir, valid, exp, frame;

    sequencer dut (
        .clk    (in[0]),
        .rst_n  (in[1]),
        .expose (in[2]),
        .rst    (rst),
        .sel    (sel),
        .cs     (cs),
        .phi1   (phi1),
        .phi2   (phi2),
        .phir   (phir),
        .valid  (valid),
        .pix    (pix),
        .exp    (exp),
        .frame  (frame)
    );

    // ---- controls -------------------------------------------------------------------------
    // d_cosim holds every output at 0 until the first time step, so the operating point would
    // see all controls low and every sampling capacitor floating. Each control therefore
    // leaves as its difference from the reset state, and the bridges of the bits that reset
    // high turn it back.
    localparam [0:14] RESET_STATE = 15'b1111_0001_1111_001;

    wire [0:14] controls = {rst[0], rst[1], rst[2], rst[3], sel[0], sel[1], sel[2], sel[3],
                            cs[0], cs[1], cs[2], cs[3], phi1, phi2, phir};

    assign out[0:14] = controls ^ RESET_STATE;
    assign out[15]   = valid;

    // ---- unknown check --------------------------------------------------------------------
    // High only while every control is 0 or 1. Its idle value in ngspice is 0, so a flag that
    // never arrives reads as unknown.
    assign out[16] = !$isunknown(controls);

endmodule
