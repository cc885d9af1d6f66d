// ------------------------------------------------------------------------------------------
// datasheet_row.sv  sequencer run that prints every tick for the timing diagram
// ------------------------------------------------------------------------------------------

`timescale 1ns/1ps

module datasheet_row;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       expose = 1'b0;
    logic [3:0] rst, sel, cs, pix;
    logic       phi1, phi2, phir, valid, exp, frame;

    sequencer dut (
        .clk, .rst_n, .expose, .rst, .sel, .cs, .phi1, .phi2, .phir, .valid, .pix, .exp, .frame
    );

    // 64 MHz clock, one tick of 15.625 ns
    always #7.8125 clk = !clk;

    // expose is held high through a short EXPOSE, then the whole frame is read
    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (12) @(negedge clk);
        expose = 1'b1;
        repeat (20) @(negedge clk);
        expose = 1'b0;
        repeat (400) @(negedge clk);
        $finish;
    end

    // one line a tick, sampled midway between edges
    int tick = 0;
    always @(negedge clk) begin
        if (rst_n) begin
            $display("tick %0d rst %b sel %b cs %b phi1 %b phi2 %b phir %b valid %b pix %b exp %b frame %b",
                     tick, rst, sel, cs, phi1, phi2, phir, valid, pix, exp, frame);
            tick <= tick + 1;
        end
    end

endmodule
