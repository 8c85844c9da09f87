// ==============================================================================
// kairel_trim_reset.sv  Trim outputs known after reset from unknown inputs
// ==============================================================================

`timescale 1ns / 1ps

module kairel_trim_reset;

    logic       clk;
    logic       rstn;
    logic       start;
    logic       dout;
    logic       code_ld;
    logic [3:0] code_in;
    logic       hs;
    logic [3:0] code;
    logic       busy;
    logic       done;

    // Output bits seen unknown at any check: CODE[3:0], BUSY, DONE
    logic [5:0] unknown = 6'b000000;

    kairel_trim trim (
        .CLK     (clk),
        .RSTN    (rstn),
        .START   (start),
        .DOUT    (dout),
        .CODE_LD (code_ld),
        .CODE_IN (code_in),
        .HS      (hs),
        .CODE    (code),
        .BUSY    (busy),
        .DONE    (done)
    );

    // Bit by bit, because Icarus 13 gets $isunknown wrong on a concatenation
    task automatic check_mode(input string step);
        logic [5:0] outputs;
        logic [5:0] found;
        outputs = {code, busy, done};
        for (int bit_index = 0; bit_index < 6; bit_index++)
            found[bit_index] = (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1);
        if (found != 6'b000000)
            $display("UNKNOWN %s, HS %b: CODE %b BUSY %b DONE %b", step, hs, code, busy, done);
        unknown |= found;
    endtask

    // Each mode's register and flag in turn, HS left low
    task automatic check(input string step);
        hs = 1'b1;
        #1 check_mode(step);
        hs = 1'b0;
        #1 check_mode(step);
    endtask

    int count;

    initial begin
        // Reset with CLK and every other input unknown. HS is driven from the
        // start, because CODE and DONE follow it without a clock.
        hs = 1'b0;
        #5 rstn = 1'b0;
        #5 check("reset, clock unknown");

        // Clock running, still in reset
        repeat (2) begin
            #10 clk = 1'b0;
            #10 clk = 1'b1;
        end
        #5 check("reset over two clocks");

        // Reset released with START and CODE_LD low. DOUT and CODE_IN stay
        // unknown, as they are until the column has been read.
        clk     = 1'b0;
        start   = 1'b0;
        code_ld = 1'b0;
        #5  rstn = 1'b1;
        #10 clk  = 1'b1;
        #5  check("one clock after reset");
        #5  clk  = 1'b0;
        #10 clk  = 1'b1;
        #5  check("two clocks after reset");

        count = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            count += unknown[bit_index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
