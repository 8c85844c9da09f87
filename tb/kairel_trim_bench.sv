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
    logic       hs   = 1'b0;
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

    // Dummy levels of each mode, and DOUT changes at each code
    localparam int LEVELS = 100;

    real levels [0:1][0:LEVELS-1];
    int  level_count [0:1] = '{0, 0};
    real below [0:1][0:15];
    real above [0:1][0:15];
    real lowest;
    real highest;
    bit  reached [0:1][0:15];

    // Register and done flag that each mode should hold
    logic [3:0] kept [0:1];
    logic       trimmed [0:1];

    kairel_column column (
        .RST  (rst),
        .OSE  (ose),
        .PLE  (ple),
        .SAE  (sae),
        .CODE (code),
        .BUSY (busy),
        .HS   (hs),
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
        .HS      (hs),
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

    function automatic string mode_name(input logic mode);
        return mode ? "HS" : "standard";
    endfunction

    task automatic note_reset();
        kept    = '{4'b1000, 4'b1000};
        trimmed = '{1'b0, 1'b0};
    endtask

    // HS set while idle, then the register and flag of that mode on the pins
    task automatic expect_kept(input logic mode, input string step);
        hs = mode;
        #1 expect_outputs(kept[mode], 1'b0, trimmed[mode], step);
    endtask

    task automatic expect_other_kept(input string name);
        logic mode;
        mode = hs;
        expect_kept(!mode, {name, ", other mode kept"});
        expect_kept(mode, {name, ", back in its mode"});
    endtask

    // ------------------------------------------------------------------------
    // Expected code, from the model's own equations
    // ------------------------------------------------------------------------
    // The search runs with BUSY high, so the half step is out of circuit.
    function automatic logic reads_low(input logic mode, input int step, input real charge);
        return column.settle(column.injected(4'(step), 1'b1) - charge, mode) < vref + column.v_off;
    endfunction

    function automatic logic [3:0] expected_code(input logic mode, input real charge);
        logic [3:0] best;
        best = 4'd0;
        for (int step = 0; step < 16; step++)
            if (reads_low(mode, step, charge))
                best = 4'(step);
        return best;
    endfunction

    // CODE after some decisions: the decided bits and the next trial bit
    function automatic logic [3:0] partial_code(input logic [3:0] want, input int decisions);
        return (want & (4'b1111 << (4 - decisions))) | (4'b1000 >> decisions);
    endfunction

    // Dummy charges either side of the DOUT change at one code, as adjacent reals
    task automatic find_boundary(input logic mode, input int step, output real under, output real over);
        real dout_low;
        real dout_high;
        real middle;
        dout_low  = -2000.0;
        dout_high = 3000.0;
        if (reads_low(mode, step, dout_low) || !reads_low(mode, step, dout_high))
            $fatal(1, "trim bench: no DOUT change at code %0d in the %s mode", step, mode_name(mode));
        for (int pass = 0; pass < 200; pass++) begin
            middle = (dout_low + dout_high) / 2.0;
            if (middle <= dout_low || middle >= dout_high)
                break;
            if (reads_low(mode, step, middle))
                dout_high = middle;
            else
                dout_low = middle;
        end
        under = dout_low;
        over  = dout_high;
    endtask

    // ------------------------------------------------------------------------
    // Search steps, in the mode that hs selects
    // ------------------------------------------------------------------------
    task automatic begin_search(input real charge, input string name);
        start = 1'b1;
        cycle(charge);
        start = 1'b0;
        kept[hs]    = 4'b1000;
        trimmed[hs] = 1'b0;
        expect_outputs(4'b1000, 1'b1, 1'b0, {name, ", start"});
    endtask

    // Decisions first to last. Until the fourth, CODE holds the decided bits and the next trial bit.
    task automatic decide(input real charge, input int first, input int last, input string name);
        logic [3:0] want;
        want = expected_code(hs, charge);
        for (int step = first; step <= last; step++) begin
            cycle(charge);
            if (step < 4) begin
                kept[hs] = partial_code(want, step);
                expect_outputs(kept[hs], 1'b1, 1'b0, $sformatf("%s, decision %0d", name, step));
            end else begin
                kept[hs]    = want;
                trimmed[hs] = 1'b1;
                expect_outputs(want, 1'b0, 1'b1, $sformatf("%s, result", name));
            end
        end
    endtask

    // Two more reads with DOUT low then high, which must not move the code
    task automatic hold(input string name);
        cycle(lowest);
        expect_outputs(kept[hs], 1'b0, trimmed[hs], {name, ", held over DOUT low"});
        cycle(highest);
        expect_outputs(kept[hs], 1'b0, trimmed[hs], {name, ", held over DOUT high"});
    endtask

    task automatic search(input real charge, input string name);
        begin_search(charge, name);
        decide(charge, 1, 4, name);
        hold(name);
        expect_other_kept(name);
    endtask

    // START during a search, which starts again in the mode that hs then selects
    task automatic restart_search(input real charge, input string name);
        start = 1'b1;
        cycle(charge);
        start = 1'b0;
        kept[hs]    = 4'b1000;
        trimmed[hs] = 1'b0;
        expect_outputs(4'b1000, 1'b1, 1'b0, {name, ", restart"});
    endtask

    task automatic load_code(input logic [3:0] value, input string name);
        code_in = value;
        code_ld = 1'b1;
        cycle(lowest);
        code_ld = 1'b0;
        kept[hs]    = value;
        trimmed[hs] = 1'b0;
        expect_outputs(value, 1'b0, 1'b0, name);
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
    task automatic add_level(input logic mode, input real charge);
        if (level_count[mode] == LEVELS)
            $fatal(1, "trim bench: more than %0d dummy levels", LEVELS);
        levels[mode][level_count[mode]] = charge;
        level_count[mode]++;
    endtask

    // Halfway between two DOUT changes, or half a code past the last
    function automatic real middle_of(input logic mode, input int step);
        return (step < 15) ? (above[mode][step] + below[mode][step+1]) / 2.0
                           : above[mode][15] + 0.5 * column.q_unit;
    endfunction

    task automatic make_levels();
        real unit;
        real under;
        real over;
        unit = column.q_unit;
        for (int mode = 0; mode < 2; mode++)
            for (int step = 0; step < 16; step++) begin
                // Icarus 13 crashes on an output argument into an array element here
                find_boundary(mode, step, under, over);
                below[mode][step] = under;
                above[mode][step] = over;
                if (step > 0 && !(below[mode][step] > above[mode][step-1]))
                    $fatal(1, "trim bench: DOUT changes out of order at code %0d in the %s mode",
                           step, mode_name(mode));
            end

        // Far enough out that no code, half step in or out, moves DOUT in either mode
        lowest  = ((below[0][0] < below[1][0]) ? below[0][0] : below[1][0]) - 3.0 * unit;
        highest = ((above[0][15] > above[1][15]) ? above[0][15] : above[1][15]) + 3.0 * unit;

        for (int mode = 0; mode < 2; mode++) begin
            add_level(mode, below[mode][0] - 2.0 * unit);
            add_level(mode, below[mode][0] - 0.5 * unit);
            for (int step = 0; step < 16; step++) begin
                add_level(mode, below[mode][step] - 0.05 * unit);
                add_level(mode, below[mode][step]);
                add_level(mode, above[mode][step]);
                add_level(mode, above[mode][step] + 0.05 * unit);
                add_level(mode, middle_of(mode, step));
            end
            add_level(mode, above[mode][15] + 2.0 * unit);
        end
    endtask

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------
    string      params;
    string      name;
    real        level;
    real        other_level;
    logic [3:0] want;

    // The mode cases search each mode on a dummy level of a different code, so
    // that a mix-up of the registers shows on the pins. One dummy charge trims
    // to the same code in both modes wherever VREF is close to V_RST.
    real        mode_level [0:1];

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
        note_reset();
        #1 expect_outputs(4'b1000, 1'b0, 1'b0, "reset, inputs unknown");
        cycle(lowest);
        expect_outputs(4'b1000, 1'b0, 1'b0, "reset over a clock, inputs unknown");
        expect_other_kept("reset over a clock, inputs unknown");

        cases++;
        start   = 1'b0;
        code_ld = 1'b0;
        code_in = 4'b0000;
        rstn    = 1'b1;
        cycle(highest);
        expect_outputs(4'b1000, 1'b0, 1'b0, "idle after reset");

        // Searches over the dummy levels, standard mode first
        for (int mode = 0; mode < 2; mode++) begin
            hs = mode;
            for (int index = 0; index < level_count[mode]; index++) begin
                cases++;
                level = levels[mode][index];
                want  = expected_code(hs, level);
                reached[mode][want] = 1'b1;
                search(level, $sformatf("%s level %0d at %.6f fC (code %0d)",
                                        mode_name(hs), index, level, want));
            end
            for (int step = 0; step < 16; step++)
                if (!reached[mode][step]) begin
                    $display("FAIL no dummy level gives code %0d in the %s mode", step, mode_name(mode));
                    failures++;
                end
        end
        expect_kept(1'b0, "standard mode after the searches");

        // Loads while idle
        for (int value = 0; value < 16; value++) begin
            cases++;
            load_code(4'(value), $sformatf("load of %b while idle", 4'(value)));
        end

        cases++;
        code_in = 4'b0011;
        cycle(highest);
        expect_outputs(4'b1111, 1'b0, 1'b0, "CODE_IN with CODE_LD low");

        // Loads while busy, CODE_LD high from START to the last decision
        for (int step = 0; step < 16; step += 5) begin
            cases++;
            name    = $sformatf("load while busy, code %0d", step);
            level   = middle_of(0, step);
            code_in = ~expected_code(hs, level);
            code_ld = 1'b1;
            begin_search(level, name);
            decide(level, 1, 4, name);
            code_ld = 1'b0;
            hold(name);
            expect_other_kept(name);
        end

        // START again after some decisions, on another dummy level
        for (int restart = 1; restart <= 4; restart++) begin
            cases++;
            name = $sformatf("restart at decision %0d", restart);
            begin_search(above[0][13], name);
            decide(above[0][13], 1, restart - 1, name);
            restart_search(below[0][2], name);
            decide(below[0][2], 1, 4, name);
            hold(name);
            expect_other_kept(name);
        end

        // RSTN low in the middle of a read cycle, then a fresh search
        for (int reset = 1; reset <= 5; reset++) begin
            cases++;
            if (reset < 5)
                name = $sformatf("reset at decision %0d", reset);
            else
                name = "reset after the search";
            begin_search(above[0][9], name);
            decide(above[0][9], 1, (reset < 5) ? reset - 1 : 4, name);
            fork
                cycle(above[0][9]);
                begin
                    #20 rstn = 1'b0;
                    #1  expect_outputs(4'b1000, 1'b0, 1'b0, {name, ", at once"});
                end
            join
            note_reset();
            expect_outputs(4'b1000, 1'b0, 1'b0, {name, ", over a clock"});
            expect_other_kept({name, ", over a clock"});
            start = 1'b1;
            cycle(above[0][9]);
            start = 1'b0;
            expect_outputs(4'b1000, 1'b0, 1'b0, {name, ", START held off"});
            rstn = 1'b1;
            search(below[0][6], {name, ", next search"});
        end

        // Two modes, each on its own dummy level
        mode_level[0] = middle_of(0, 5);
        mode_level[1] = middle_of(1, 10);
        if (expected_code(0, mode_level[0]) == expected_code(1, mode_level[1])) begin
            $display("FAIL the two modes trim to the same code");
            failures++;
        end

        // Reset, a standard trim, then HS high with no second START
        cases++;
        name = "standard trim only";
        rstn = 1'b0;
        cycle(lowest);
        rstn = 1'b1;
        note_reset();
        hs = 1'b0;
        search(mode_level[0], name);
        expect_kept(1'b1, {name, ", HS high"});
        expect_outputs(4'b1000, 1'b0, 1'b0, {name, ", HS high, untrimmed"});
        cycle(mode_level[1]);
        expect_outputs(4'b1000, 1'b0, 1'b0, {name, ", HS read"});
        expect_kept(1'b0, {name, ", HS low again"});

        // Both modes trimmed, then HS changed between reads
        cases++;
        name = "mode change between reads";
        hs = 1'b1;
        search(mode_level[1], {name, ", HS trim"});
        for (int change = 0; change < 6; change++) begin
            hs = !hs;
            #1 expect_outputs(kept[hs], 1'b0, 1'b1, $sformatf("%s, change %0d", name, change));
            cycle((change % 2) ? lowest : highest);
            expect_outputs(kept[hs], 1'b0, 1'b1, $sformatf("%s, read after change %0d", name, change));
        end

        // HS changed during a search, between reads or after a strobe. The
        // search ends, its register keeps the bits decided so far and its flag
        // stays low, and the other mode is left as it was.
        for (int mode = 0; mode < 2; mode++)
            for (int after_strobe = 0; after_strobe < 2; after_strobe++)
                for (int decisions = 0; decisions < 4; decisions++) begin
                    cases++;
                    name = $sformatf("%s search, HS changed %s after %0d decisions", mode_name(mode),
                                     after_strobe ? "at the next strobe" : "before the next read",
                                     decisions);
                    hs = !mode;
                    search(mode_level[!mode], {name, ", other mode trimmed"});
                    hs = mode;
                    level = mode_level[mode];
                    begin_search(level, name);
                    decide(level, 1, decisions, name);
                    if (after_strobe)
                        fork
                            cycle(level);
                            begin
                                #30 hs = !mode;
                                #1  expect_outputs(kept[mode], 1'b1, 1'b0, {name, ", change shown"});
                            end
                        join
                    else begin
                        hs = !mode;
                        #1 expect_outputs(kept[mode], 1'b1, 1'b0, {name, ", change shown"});
                        cycle(mode_level[!mode]);
                    end
                    expect_outputs(kept[!mode], 1'b0, 1'b1, {name, ", search ended"});
                    expect_kept(mode, {name, ", searched mode"});
                    hold({name, ", searched mode"});
                    expect_other_kept({name, ", searched mode"});
                end

        // START one cycle early, in each mode and with a change of mode
        for (int mode = 0; mode < 2; mode++)
            for (int turn = 0; turn < 2; turn++) begin
                cases++;
                name = $sformatf("%s search, START one cycle early%s", mode_name(mode),
                                 turn ? " with HS changed" : "");
                hs = !mode;
                search(mode_level[!mode], {name, ", other mode trimmed"});
                hs = mode;
                begin_search(highest, name);
                decide(highest, 1, 3, name);
                if (turn)
                    hs = !mode;
                restart_search(mode_level[hs], name);
                decide(mode_level[hs], 1, 4, name);
                hold(name);
                expect_other_kept(name);
            end

        // CODE_LD in each mode, with both modes trimmed
        for (int mode = 0; mode < 2; mode++) begin
            cases++;
            name = $sformatf("load in the %s mode", mode_name(mode));
            hs = !mode;
            search(mode_level[!mode], {name, ", other mode trimmed"});
            hs = mode;
            search(mode_level[mode], {name, ", own mode trimmed"});
            load_code(mode ? 4'b0110 : 4'b1001, name);
            hold(name);
            expect_other_kept(name);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
