// ==============================================================================
// kairel_trim_bench.sv  Trim search against the column model
// ==============================================================================

`timescale 1ns / 1ps

module kairel_trim_bench;

    logic       rst  = 1'b1;
    logic       ose  = 1'b0;
    logic       ple  = 1'b0;
    logic       sae  = 1'b0;
    logic       clk  = 1'b0;
    logic       rstn;
    logic       start;
    logic       code_ld;
    logic [3:0] code_in;
    logic       dout;
    logic [3:0] code;
    logic       busy;
    logic       done;
    real        vref;
    real        q_fe = 0.0;
    real        out;

    int failures = 0;
    int cases    = 0;

    // Dummy levels, and DOUT changes at each code
    localparam int LEVELS = 100;

    real levels [0:LEVELS-1];
    int  level_count = 0;
    real below [0:15];
    real above [0:15];
    real lowest;
    real highest;
    bit  reached [0:15];

    kairel_column column (
        .RST  (rst),
        .OSE  (ose),
        .PLE  (ple),
        .SAE  (sae),
        .CODE (code),
        .BUSY (busy),
        .HS   (1'b0),
        .VREF (vref),
        .Q_FE (q_fe),
        .OUT  (out),
        .DOUT (dout)
    );

    kairel_trim trim (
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

    // ------------------------------------------------------------------------
    // Read cycle and checks
    // ------------------------------------------------------------------------
    `include "kairel_read_cycle.svh"

    task automatic expect_outputs(input logic [3:0] want_code, input logic want_busy,
                                  input logic want_done, input string step);
        if (code !== want_code || busy !== want_busy || done !== want_done) begin
            $display("FAIL %s: CODE %b BUSY %b DONE %b, expected %b %b %b", step,
                     code, busy, done, want_code, want_busy, want_done);
            failures++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Expected code, from the model's own equations
    // ------------------------------------------------------------------------
    // The search runs with BUSY high, so the half step is out of circuit.
    function automatic logic reads_low(input int step, input real charge);
        return column.settle(column.injected(4'(step), 1'b1) - charge) < vref + column.v_off;
    endfunction

    function automatic logic [3:0] expected_code(input real charge);
        logic [3:0] best;
        best = 4'd0;
        for (int step = 0; step < 16; step++)
            if (reads_low(step, charge))
                best = 4'(step);
        return best;
    endfunction

    // Dummy charges either side of the DOUT change at one code, as adjacent reals
    task automatic find_boundary(input int step, output real under, output real over);
        real dout_low;
        real dout_high;
        real middle;
        dout_low  = -2000.0;
        dout_high = 3000.0;
        if (reads_low(step, dout_low) || !reads_low(step, dout_high))
            $fatal(1, "trim bench: no DOUT change at code %0d", step);
        for (int pass = 0; pass < 200; pass++) begin
            middle = (dout_low + dout_high) / 2.0;
            if (middle <= dout_low || middle >= dout_high)
                break;
            if (reads_low(step, middle))
                dout_high = middle;
            else
                dout_low = middle;
        end
        under = dout_low;
        over  = dout_high;
    endtask

    // ------------------------------------------------------------------------
    // Search steps
    // ------------------------------------------------------------------------
    task automatic begin_search(input real charge, input string name);
        start = 1'b1;
        cycle(charge);
        start = 1'b0;
        expect_outputs(4'b1000, 1'b1, 1'b0, {name, ", start"});
    endtask

    // Decisions first to last. Until the fourth, CODE holds the decided bits and the next trial bit.
    task automatic decide(input real charge, input int first, input int last, input string name);
        logic [3:0] want;
        want = expected_code(charge);
        for (int step = first; step <= last; step++) begin
            cycle(charge);
            if (step < 4)
                expect_outputs((want & (4'b1111 << (4 - step))) | (4'b1000 >> step), 1'b1, 1'b0,
                               $sformatf("%s, decision %0d", name, step));
            else
                expect_outputs(want, 1'b0, 1'b1, $sformatf("%s, result", name));
        end
    endtask

    // Two more reads with DOUT low then high, which must not move the code
    task automatic hold(input real charge, input string name);
        logic [3:0] want;
        want = expected_code(charge);
        cycle(lowest);
        expect_outputs(want, 1'b0, 1'b1, {name, ", held over DOUT low"});
        cycle(highest);
        expect_outputs(want, 1'b0, 1'b1, {name, ", held over DOUT high"});
    endtask

    task automatic search(input real charge, input string name);
        begin_search(charge, name);
        decide(charge, 1, 4, name);
        hold(charge, name);
    endtask

    // ------------------------------------------------------------------------
    // Testbench values
    // ------------------------------------------------------------------------
    task automatic load_vref(input string path);
        column.lookup(path, "vref", 1, vref);
    endtask

    // ------------------------------------------------------------------------
    // Dummy levels
    // ------------------------------------------------------------------------
    task automatic add_level(input real charge);
        if (level_count == LEVELS)
            $fatal(1, "trim bench: more than %0d dummy levels", LEVELS);
        levels[level_count] = charge;
        level_count++;
    endtask

    // Halfway between two DOUT changes, or half a code past the last
    function automatic real middle_of(input int step);
        return (step < 15) ? (above[step] + below[step+1]) / 2.0 : above[15] + 0.5 * column.q_unit;
    endfunction

    task automatic make_levels();
        real unit;
        real under;
        real over;
        unit = column.q_unit;
        for (int step = 0; step < 16; step++) begin
            // Icarus 13 crashes on an output argument into an array element here
            find_boundary(step, under, over);
            below[step] = under;
            above[step] = over;
            if (step > 0 && !(below[step] > above[step-1]))
                $fatal(1, "trim bench: DOUT changes out of order at code %0d", step);
        end

        // Far enough out that no code, half step in or out, moves DOUT
        lowest  = below[0] - 3.0 * unit;
        highest = above[15] + 3.0 * unit;

        add_level(below[0] - 2.0 * unit);
        add_level(below[0] - 0.5 * unit);
        for (int step = 0; step < 16; step++) begin
            add_level(below[step] - 0.05 * unit);
            add_level(below[step]);
            add_level(above[step]);
            add_level(above[step] + 0.05 * unit);
            add_level(middle_of(step));
        end
        add_level(above[15] + 2.0 * unit);
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------
    string      params;
    string      name;
    real        level;
    logic [3:0] want;

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "trim bench: no +params=FILE");
        column.load(params);
        load_vref(params);
        make_levels();

        // Reset with the inputs unknown
        cases++;
        start   = 1'bx;
        code_ld = 1'bx;
        code_in = 4'bxxxx;
        rstn    = 1'b0;
        #1 expect_outputs(4'b1000, 1'b0, 1'b0, "reset, inputs unknown");
        cycle(lowest);
        expect_outputs(4'b1000, 1'b0, 1'b0, "reset over a clock, inputs unknown");

        cases++;
        start   = 1'b0;
        code_ld = 1'b0;
        code_in = 4'b0000;
        rstn    = 1'b1;
        cycle(highest);
        expect_outputs(4'b1000, 1'b0, 1'b0, "idle after reset");

        // Searches over the dummy levels
        for (int index = 0; index < level_count; index++) begin
            cases++;
            want = expected_code(levels[index]);
            reached[want] = 1'b1;
            search(levels[index], $sformatf("level %0d at %.6f fC (code %0d)",
                                            index, levels[index], want));
        end
        for (int step = 0; step < 16; step++)
            if (!reached[step]) begin
                $display("FAIL no dummy level gives code %0d", step);
                failures++;
            end

        // Loads while idle
        for (int value = 0; value < 16; value++) begin
            cases++;
            code_in = 4'(value);
            code_ld = 1'b1;
            cycle(lowest);
            code_ld = 1'b0;
            expect_outputs(4'(value), 1'b0, 1'b0, $sformatf("load of %b while idle", 4'(value)));
        end

        cases++;
        code_in = 4'b0011;
        cycle(highest);
        expect_outputs(4'b1111, 1'b0, 1'b0, "CODE_IN with CODE_LD low");

        // Loads while busy, CODE_LD high from START to the last decision
        for (int step = 0; step < 16; step += 5) begin
            cases++;
            name    = $sformatf("load while busy, code %0d", step);
            level   = middle_of(step);
            code_in = ~expected_code(level);
            code_ld = 1'b1;
            begin_search(level, name);
            decide(level, 1, 4, name);
            code_ld = 1'b0;
            hold(level, name);
        end

        // START again after some decisions, on another dummy level
        for (int restart = 1; restart <= 4; restart++) begin
            cases++;
            name = $sformatf("restart at decision %0d", restart);
            begin_search(above[13], name);
            decide(above[13], 1, restart - 1, name);
            start = 1'b1;
            cycle(below[2]);
            start = 1'b0;
            expect_outputs(4'b1000, 1'b1, 1'b0, {name, ", restart"});
            decide(below[2], 1, 4, name);
            hold(below[2], name);
        end

        // RSTN low in the middle of a read cycle, then a fresh search
        for (int reset = 1; reset <= 5; reset++) begin
            cases++;
            if (reset < 5)
                name = $sformatf("reset at decision %0d", reset);
            else
                name = "reset after the search";
            begin_search(above[9], name);
            decide(above[9], 1, (reset < 5) ? reset - 1 : 4, name);
            fork
                cycle(above[9]);
                begin
                    #20 rstn = 1'b0;
                    #1  expect_outputs(4'b1000, 1'b0, 1'b0, {name, ", at once"});
                end
            join
            expect_outputs(4'b1000, 1'b0, 1'b0, {name, ", over a clock"});
            start = 1'b1;
            cycle(above[9]);
            start = 1'b0;
            expect_outputs(4'b1000, 1'b0, 1'b0, {name, ", START held off"});
            rstn = 1'b1;
            search(below[6], {name, ", next search"});
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
