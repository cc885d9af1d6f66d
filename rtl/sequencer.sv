// ------------------------------------------------------------------------------------------
// sequencer.sv  row, column and phase sequencer of the readout channel
// ------------------------------------------------------------------------------------------

module sequencer (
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

    // A row is cut into six segments of place 0 to 10: the four column slots, the early head
    // (ticks 62 to 8) and the late head, which starts at place 2 (ticks 9 to 17). The segment
    // is {head, pix[1:0]}, the row is pix[3:2] and the phase is {frame, exp}, so that most
    // output flops also serve as state.
    logic [3:0] place;
    logic       head;
    logic [1:0] row, segment;

    assign row     = pix[3:2];
    assign segment = pix[1:0];

    // ---- place decodes ---------------------------------------------------------------------
    // Place never passes 10, so places 7 and 10 need only the bits that are set in them.
    logic early, late, slots;
    logic at_0, at_1, at_2, at_5, at_7, at_10;

    assign early = head && !segment[0];
    assign late  = head && segment[0];
    assign slots = !head;
    assign at_0  = place == 4'd0;
    assign at_1  = place == 4'd1;
    assign at_2  = place == 4'd2;
    assign at_5  = place == 4'd5;
    assign at_7  = place[2] && place[1] && place[0];
    assign at_10 = place[3] && place[1];

    // ---- events of the coming tick ---------------------------------------------------------
    // The reset state is the last tick of a row with no frame running, so the first clock
    // edge starts FLUSH. An EXPOSE tick whose opening edge samples expose low becomes that
    // same last tick with PHI2 and PHIR both off, so an interrupted PHI2 never meets the PHIR
    // of row 0.
    logic row_end, go_on, closing, flush_start, to_slot, sampling, transfer;

    assign row_end     = early && at_1;
    assign go_on       = exp || (frame && row != 2'd3);
    assign closing     = slots && !frame && (exp || at_7) && !expose;
    assign flush_start = row_end && !go_on;
    assign to_slot     = (at_10 && !early && !(frame && segment == 2'd3)) || flush_start;
    assign sampling    = frame && early && !at_0 && !at_1;
    assign transfer    = frame && slots && place <= 4'd5;

    // ---- flops -----------------------------------------------------------------------------
    // Every CS is closed in reset, so each sampling capacitor's top plate has a DC path to a
    // summing node, which the OTA holds in unity feedback. With the top plates floating the
    // channel's operating point does not converge. The first edge opens them.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            place <= 4'd1;
            head  <= 1'b1;
            pix   <= 4'd0;
            exp   <= 1'b0;
            frame <= 1'b0;
            rst   <= 4'b1111;
            sel   <= 4'b1000;
            cs    <= 4'b1111;
            phi1  <= 1'b0;
            phi2  <= 1'b0;
            phir  <= 1'b1;
            valid <= 1'b0;
        end else begin
            // counters
            if (closing)
                place <= 4'd1;
            else if (early && at_10)
                place <= 4'd2;
            else if (at_10 || flush_start)
                place <= 4'd0;
            else
                place <= place + 4'd1;

            if (closing) begin
                head     <= 1'b1;
                pix[1:0] <= 2'd0;
            end else if (flush_start) begin
                head     <= 1'b0;
                pix[1:0] <= 2'd0;
            end else if (frame && at_10) begin
                head     <= late ? 1'b0 : head || segment == 2'd3;
                pix[1:0] <= late ? 2'd0 : segment + 2'd1;
            end
            if (row_end && frame)
                pix[3:2] <= row + 2'd1;

            // phase
            exp   <= exp ? !row_end : slots && !frame && at_7;
            frame <= frame ? !(row_end && row == 2'd3) : exp && row_end;

            // switches
            phi1  <= sampling;
            phi2  <= slots && place <= 4'd5 && !closing;
            phir  <= !(to_slot || closing || (slots && place <= 4'd6));
            valid <= frame && slots && at_5;
            for (int i = 0; i < 4; i++) begin
                cs[i]  <= sampling || (transfer && segment == 2'(i));
                rst[i] <= (!frame && !exp && !at_7) || flush_start ||
                          (frame && late && place >= 4'd3 && place <= 4'd6 && sel[i]);
            end

            // sel[r] joins sel[r-1] at tick 0, and sel[r-1] leaves at tick 1
            if (row_end && go_on)
                sel <= sel | {sel[2:0], sel[3]};
            else if (frame && early && at_2)
                sel <= sel & {sel[2:0], sel[3]};
        end
    end

endmodule
