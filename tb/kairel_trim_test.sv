// ==============================================================================
// kairel_trim_test.sv  Self-checking test of the trim search
// ==============================================================================

`timescale 1ns / 1ps

module kairel_trim_test;

    logic       clk = 1'b0;
    logic       rstn;
    logic       start;
    logic       dout;
    logic       code_ld;
    logic [3:0] code_in;
    logic [3:0] code;
    logic       busy;
    logic       done;
    int         errors = 0;
    int         limit;

    kairel_trim dut (
        .CLK     (clk),
        .RSTN    (rstn),
        .START   (start),
        .DOUT    (dout),
        .CODE_LD (code_ld),
        .CODE_IN (code_in),
        .CODE    (code),
        .BUSY    (busy),
        .DONE    (done)
    );

    // Dummy model
    // The dummy sits below VREF (DOUT = 1) for every code under limit.
    always_comb dout = (limit < 0) ? 1'bx : (code < limit);

    task automatic cycle();
        #45 clk = 1'b1;
        #5  clk = 1'b0;
    endtask

    task automatic expect_outputs(input logic [3:0] want_code, input logic want_busy,
                                  input logic want_done, input string step);
        // Icarus 13 returns 1 from $isunknown on a concatenation, so reduce it instead
        if ((^{code, busy, done} === 1'bx) || code !== want_code || busy !== want_busy
            || done !== want_done) begin
            $display("FAIL %s: code=%b busy=%b done=%b, expected %b %b %b", step,
                     code, busy, done, want_code, want_busy, want_done);
            errors++;
        end
    endtask

    initial begin
        // Reset with every input unknown
        limit   = -1;
        rstn    = 1'b0;
        start   = 1'bx;
        code_ld = 1'bx;
        code_in = 4'bxxxx;
        cycle();
        cycle();
        expect_outputs(4'b1000, 1'b0, 1'b0, "reset");

        rstn    = 1'b1;
        start   = 1'b0;
        code_ld = 1'b0;
        code_in = 4'b0000;
        cycle();
        expect_outputs(4'b1000, 1'b0, 1'b0, "idle");

        // Search for every crossing
        for (int crossing = 0; crossing <= 16; crossing++) begin
            limit = crossing;
            start = 1'b1;
            cycle();
            start = 1'b0;
            expect_outputs(4'b1000, 1'b1, 1'b0, $sformatf("start %0d", crossing));
            repeat (3) begin
                cycle();
                if (busy !== 1'b1 || done !== 1'b0) begin
                    $display("FAIL search %0d ended early", crossing);
                    errors++;
                end
            end
            cycle();
            expect_outputs((crossing == 0) ? 4'd0 : 4'(crossing - 1), 1'b0, 1'b1,
                           $sformatf("search %0d", crossing));
            cycle();
            cycle();
            expect_outputs((crossing == 0) ? 4'd0 : 4'(crossing - 1), 1'b0, 1'b1,
                           $sformatf("hold %0d", crossing));
        end

        // Load while idle
        code_in = 4'b0101;
        code_ld = 1'b1;
        cycle();
        code_ld = 1'b0;
        expect_outputs(4'b0101, 1'b0, 1'b0, "load");

        // Load ignored while busy
        limit = 16;
        start = 1'b1;
        cycle();
        start   = 1'b0;
        code_ld = 1'b1;
        code_in = 4'b0000;
        repeat (4) cycle();
        code_ld = 1'b0;
        expect_outputs(4'b1111, 1'b0, 1'b1, "load while busy");

        // Restart while busy
        limit = 5;
        start = 1'b1;
        cycle();
        cycle();
        start = 1'b0;
        expect_outputs(4'b1000, 1'b1, 1'b0, "restart");
        repeat (4) cycle();
        expect_outputs(4'b0100, 1'b0, 1'b1, "restart result");

        // Reset in mid-search
        start = 1'b1;
        cycle();
        start = 1'b0;
        cycle();
        #10 rstn = 1'b0;
        #1  expect_outputs(4'b1000, 1'b0, 1'b0, "reset mid-search");
        rstn = 1'b1;

        if (errors != 0)
            $fatal(1, "FAIL kairel_trim: %0d errors", errors);
        $display("PASS kairel_trim");
        $finish;
    end

endmodule
