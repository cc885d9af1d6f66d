// ------------------------------------------------------------------------------------------
// sequencer_tb.sv  self-checking sequencer testbench against the reference model
// ------------------------------------------------------------------------------------------

`timescale 1ns / 100fs

module sequencer_tb;

    localparam real HALF_PERIOD = 7.8125;   // 64 MHz
    localparam int  SEED        = 20250611;
    localparam int  RUN_TICKS   = 6000;

    // ---- stimulus and outputs --------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic       expose = 1'b0;

    logic [3:0] rst, sel, cs, pix;
    logic       phi1, phi2, phir, valid, exp, frame;
    logic [3:0] rst_ref, sel_ref, cs_ref, pix_ref;
    logic       phi1_ref, phi2_ref, phir_ref, valid_ref, exp_ref, frame_ref;

    sequencer dut (
        .clk, .rst_n, .expose,
        .rst, .sel, .cs, .phi1, .phi2, .phir, .valid, .pix, .exp, .frame
    );

    sequencer_model model (
        .clk, .rst_n, .expose,
        .rst(rst_ref), .sel(sel_ref), .cs(cs_ref), .phi1(phi1_ref), .phi2(phi2_ref),
        .phir(phir_ref), .valid(valid_ref), .pix(pix_ref), .exp(exp_ref), .frame(frame_ref)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // ---- comparison ------------------------------------------------------------------------
    // Outputs are compared in the middle of every tick, and once just after time zero and
    // after each reset edge, where rst_n acts without a clock.
    int failures = 0;
    int cycles   = 0;
    int unknowns = 0;
    bit verbose  = 1'b0;

    logic [23:0] actual, expected;

    task automatic compare(input string where);
        actual   = {rst, sel, cs, phi1, phi2, phir, valid, pix, exp, frame};
        expected = {rst_ref, sel_ref, cs_ref, phi1_ref, phi2_ref, phir_ref, valid_ref,
                    pix_ref, exp_ref, frame_ref};
        for (int i = 0; i < 24; i++) begin
            if (actual[i] !== 1'b0 && actual[i] !== 1'b1)
                unknowns++;
            else if (actual[i] !== expected[i])
                failures++;
        end
        if (verbose && actual !== expected)
            $display("%t %s actual %b expected %b", $realtime, where, actual, expected);
    endtask

    // The switch rules are checked on their own as well: PHI2 never meets PHIR or PHI1, each
    // PHI2 run has PHIR off in the ticks on either side, and one row is always selected.
    logic phi2_before = 1'b0, phir_before = 1'b1;

    always @(negedge clk) begin
        compare("tick");
        cycles++;
        if (rst_n && ((phi2 && (phir || phi1)) || (phi2 && phir_before) ||
                      (phi2_before && phir) || sel == 4'b0000)) begin
            failures++;
            if (verbose)
                $display("%t switch rule broken", $realtime);
        end
        phi2_before = phi2;
        phir_before = phir;
    end

    // ---- expose driver ---------------------------------------------------------------------
    // Each frame holds expose high for a planned number of EXPOSE edges: 0 to 11 first, so
    // that the exposure closes in every place of the slot pattern, then random lengths. Random
    // expose pulses during FLUSH and READ must be ignored.
    int frame_index = 0;
    int planned     = 0;
    int exposed     = 0;
    int seed        = SEED;

    always @(negedge clk) begin
        if (!rst_n) begin
            expose  <= 1'b0;
            exposed <= 0;
        end else if (model.phase == model.READ) begin
            exposed <= 0;
            expose  <= $unsigned($random(seed)) % 8 == 0;
        end else if (model.phase == model.FLUSH) begin
            expose <= model.count >= 5 && $unsigned($random(seed)) % 2 == 0;
            if (model.count == 0) begin
                planned     <= frame_index < 12 ? frame_index : $unsigned($random(seed)) % 40;
                frame_index <= frame_index + 1;
            end
            if (model.count == 7)
                expose <= planned > 0;
        end else if (model.phase == model.EXPOSE) begin
            exposed <= exposed + 1;
            expose  <= exposed + 1 < planned;
        end
    end

    // ---- sequence --------------------------------------------------------------------------
    task automatic reset_pulse(input real offset, input int ticks);
        @(posedge clk);
        #(offset) rst_n = 1'b0;
        #0.1 compare("reset asserted");
        repeat (ticks) @(posedge clk);
        #(HALF_PERIOD / 2.0) rst_n = 1'b1;
        #0.1 compare("reset released");
    endtask

    initial begin
        
        verbose = $test$plusargs("verbose");
        rst_n = 1'b0;
        #0.1 compare("time zero");

        repeat (4) @(posedge clk);
        #(HALF_PERIOD / 2.0) rst_n = 1'b1;

        // reset in READ while PHI2 is on, then in EXPOSE
        wait (model.phase == model.READ && model.count == 128 + 20);
        reset_pulse(3.0, 5);
        wait (model.phase == model.EXPOSE && model.count == 2 && planned >= 12);
        reset_pulse(11.0, 2);

        repeat (RUN_TICKS) @(posedge clk);
        @(negedge clk);
        #1;
        $display("failures = %0d", failures);
        $display("cycles_checked = %0d", cycles);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
