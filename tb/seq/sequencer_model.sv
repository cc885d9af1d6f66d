// ------------------------------------------------------------------------------------------
// sequencer_model.sv  cycle reference model of the sequencer schedule
// ------------------------------------------------------------------------------------------

// The model follows the schedule table tick by tick and shares no structure with the RTL.
// expose is sampled on the rising clock edge. EXPOSE begins at the edge that ends FLUSH and
// lasts until the first EXPOSE tick whose opening edge samples expose low. That tick is the
// last one of EXPOSE and is a non-overlap tick (PHIR and PHI2 off), so EXPOSE lasts one tick
// more than the run of high samples that starts at its first edge.
// pix is the pixel index while valid is high. At other times it is 4 r + s, where r is the
// row during READ and s the column slot, with s = 0 in ticks 62 to 8 and s = 1 in ticks 9 to
// 17. pix is 0 outside READ.

module sequencer_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       expose,
    output logic [3:0] rst,
    output logic [3:0] sel,
    output logic [3:0] cs,
    output logic       phi1,
    output logic       phi2,
    output logic       phir,
    output logic       valid,
    output logic [3:0] pix,
    output logic       exp,
    output logic       frame
);

    localparam int RESET  = 0;
    localparam int FLUSH  = 1;
    localparam int EXPOSE = 2;
    localparam int READ   = 3;

    localparam int FLUSH_TICKS = 8;
    localparam int READ_TICKS  = 256;
    localparam int SLOT_TICKS  = 11;

    int phase;
    int count;          // ticks since the phase began
    int cycle_ticks;    // ticks since FLUSH began, for the FLUSH and EXPOSE slot pattern
    bit last;           // this EXPOSE tick closes the exposure

    // ---- phase sequence --------------------------------------------------------------------
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= RESET;
            count       <= 0;
            cycle_ticks <= 0;
            last        <= 1'b0;
        end else begin
            case (phase)
                RESET: begin
                    phase       <= FLUSH;
                    count       <= 0;
                    cycle_ticks <= 0;
                end
                FLUSH: begin
                    cycle_ticks <= cycle_ticks + 1;
                    if (count == FLUSH_TICKS - 1) begin
                        phase <= EXPOSE;
                        count <= 0;
                        last  <= !expose;
                    end else
                        count <= count + 1;
                end
                EXPOSE: begin
                    cycle_ticks <= cycle_ticks + 1;
                    if (last) begin
                        phase <= READ;
                        count <= 0;
                        last  <= 1'b0;
                    end else begin
                        count <= count + 1;
                        last  <= !expose;
                    end
                end
                READ: begin
                    if (count == READ_TICKS - 1) begin
                        phase       <= FLUSH;
                        count       <= 0;
                        cycle_ticks <= 0;
                    end else
                        count <= count + 1;
                end
            endcase
        end
    end

    // ---- expected outputs ------------------------------------------------------------------
    int row, tick, column, place;

    always_comb begin
        rst   = 4'b0000;
        sel   = 4'b0000;
        cs    = 4'b0000;
        phi1  = 1'b0;
        phi2  = 1'b0;
        phir  = 1'b1;
        valid = 1'b0;
        pix   = 4'd0;
        exp   = 1'b0;
        frame = 1'b0;
        row    = count / 64;
        tick   = count % 64;
        column = (tick - 18) / SLOT_TICKS;
        place  = (tick - 18) % SLOT_TICKS;

        case (phase)
            RESET: begin
                rst = 4'b1111;
                sel = 4'b1000;
                cs  = 4'b1111;
            end

            FLUSH, EXPOSE: begin
                sel  = 4'b1000;
                rst  = phase == FLUSH ? 4'b1111 : 4'b0000;
                exp  = phase == EXPOSE;
                phir = cycle_ticks % SLOT_TICKS >= 8;
                phi2 = cycle_ticks % SLOT_TICKS >= 1 && cycle_ticks % SLOT_TICKS <= 6;
                if (last) begin
                    phir = 1'b0;
                    phi2 = 1'b0;
                end
            end

            READ: begin
                frame       = 1'b1;
                sel[row]    = 1'b1;
                if (tick == 0)
                    sel[(row + 3) % 4] = 1'b1;
                if (tick >= 1 && tick <= 9) begin
                    phi1 = 1'b1;
                    cs   = 4'b1111;
                end
                if (tick >= 11 && tick <= 14)
                    rst[row] = 1'b1;
                if (tick >= 18 && tick <= 61) begin
                    phir       = place >= 8;
                    phi2       = place >= 1 && place <= 6;
                    cs[column] = phi2;
                    valid      = place == 6;
                end
                if (tick >= 18 && tick <= 61)
                    pix = 4 * row + column;
                else if (tick >= 9 && tick <= 17)
                    pix = 4 * row + 1;
                else
                    pix = 4 * row;
            end
        endcase
    end

endmodule
