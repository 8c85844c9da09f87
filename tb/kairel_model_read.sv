// ==============================================================================
// kairel_model_read.sv  Trim and reads of the column model
// ==============================================================================

`timescale 1ns / 1ps

module kairel_model_read;

    logic       rst = 1'b1;
    logic       ose = 1'b0;
    logic       ose_pin;
    logic       hs = 1'b0;
    logic       ple = 1'b0;
    logic       sae = 1'b0;
    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    logic       start = 1'b0;
    logic       busy;
    logic       done;
    logic       dout;
    logic [3:0] code;
    real        vref;
    real        q_fe;
    real        out;

    // Testbench values from the parameter file
    real q_one;
    real q_zero;
    real q_dummy;
    real array_code0  = -1.0;
    real array_code15 = -1.0;
    real array_code8  = -1.0;
    real array_half   = -1.0;

    // The read cycle lowers OSE before PLE. In the high-signal mode OSE is
    // held until PLE rises, where the transistor decks lower it within 0.5 ns.
    logic ose_held = 1'b0;

    always @(posedge ose) ose_held = 1'b1;
    always @(posedge ple) ose_held = 1'b0;

    assign ose_pin = hs ? ose_held : ose;

    kairel_column column (
        .RST  (rst),
        .OSE  (ose_pin),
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
        .CODE_LD (1'b0),
        .CODE_IN (4'b0000),
        .HS      (hs),
        .CODE    (code),
        .BUSY    (busy),
        .DONE    (done)
    );

    // ------------------------------------------------------------------------
    // Read cycle
    // ------------------------------------------------------------------------
    `include "kairel_read_cycle.svh"

    // SAR search on the dummy, START held over the first clock
    task automatic search();
        rstn  = 1'b1;
        start = 1'b1;
        cycle(q_dummy);
        start = 1'b0;
        repeat (4) cycle(q_dummy);
        if (busy !== 1'b0 || done !== 1'b1)
            $fatal(1, "model read: search did not end, busy=%b done=%b", busy, done);
    endtask

    // ------------------------------------------------------------------------
    // Testbench values
    // ------------------------------------------------------------------------
    task automatic load_bench(input string path);
        column.lookup(path, "q_one",        1, q_one);
        column.lookup(path, "q_zero",       1, q_zero);
        column.lookup(path, "q_dummy",      1, q_dummy);
        column.lookup(path, "vref",         1, vref);
        column.lookup(path, "array_code0",  0, array_code0);
        column.lookup(path, "array_code15", 0, array_code15);
        column.lookup(path, "array_code8",  0, array_code8);
        column.lookup(path, "array_half",   0, array_half);
    endtask

    // ------------------------------------------------------------------------
    // Mismatch draws for the yield run
    // ------------------------------------------------------------------------
    real sigma_v_rst  = 0.0;
    real sigma_v_off  = 0.0;
    real sigma_beta   = 0.0;
    real sigma_q_os0  = 0.0;
    real sigma_q_unit = 0.0;
    real sigma_q_half = 0.0;

    task automatic load_sigmas(input string path);
        column.lookup(path, "v_rst",  0, sigma_v_rst);
        column.lookup(path, "v_off",  0, sigma_v_off);
        column.lookup(path, "beta",   0, sigma_beta);
        column.lookup(path, "q_os0",  0, sigma_q_os0);
        column.lookup(path, "q_unit", 0, sigma_q_unit);
        column.lookup(path, "q_half", 0, sigma_q_half);
    endtask

    int seed;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------
    string params;
    string sigmas;
    int    columns;
    int    errors = 0;
    int    low    = 0;
    real   worst  = 1.0e3;
    real   sum    = 0.0;
    real   square = 0.0;
    real   nominal_v_rst, nominal_v_off, nominal_beta;
    real   nominal_q_os0, nominal_q_unit, nominal_q_half;
    real   zero_out;
    real   one_out;
    real   dummy_out;
    real   threshold;
    real   margin;

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "model read: no +params=FILE");
        hs = $test$plusargs("hs");
        column.load(params);
        load_bench(params);

        // C_OS charges from the transistor dummy reads, where given
        if (array_code0 > 0.0) begin
            if (array_code15 <= 0.0 || array_half <= 0.0)
                $fatal(1, "model read: %s lacks a dummy level", params);
            column.calibrate(array_code0, array_code15, array_half, q_dummy);
            $display("q_os0_fc = %.3f", column.q_os0);
            $display("q_unit_fc = %.4f", column.q_unit);
            $display("q_half_fc = %.4f", column.q_half);
            if (array_code8 > 0.0)
                $display("array_code8_err_mv = %.2f", 1000.0 * (column.settle(
                         column.injected(4'd8, 1'b1) - q_dummy) - array_code8));
        end

        #1 rstn = 1'b0;
        #1 rstn = 1'b1;

        // Code sweep in the selected mode: dummy, "0" and "1" levels at every
        // code, half step out and in
        if ($test$plusargs("sweep")) begin
            for (int half = 0; half < 2; half++)
                for (int step = 0; step < 16; step++) begin
                    dummy_out  = column.settle(column.injected(4'(step), half == 0) - q_dummy, hs);
                    zero_out   = column.settle(column.injected(4'(step), half == 0) - q_zero, hs);
                    one_out    = column.settle(column.injected(4'(step), half == 0) - q_one, hs);
                    $display("sweep %0d %0d %.2f %.2f %.2f %.2f", step, half, 1000.0 * dummy_out,
                             1000.0 * zero_out, 1000.0 * one_out, 1000.0 * (zero_out - one_out));
                end
            $finish;
        end

        // Yield: seeded columns, each trimmed and read
        if ($value$plusargs("columns=%d", columns)) begin
            if (!$value$plusargs("sigmas=%s", sigmas))
                $fatal(1, "model read: no +sigmas=FILE");
            if (!$value$plusargs("seed=%d", seed))
                $fatal(1, "model read: no +seed=N");
            load_sigmas(sigmas);
            nominal_v_rst  = column.v_rst;
            nominal_v_off  = column.v_off;
            nominal_beta   = column.beta;
            nominal_q_os0  = column.q_os0;
            nominal_q_unit = column.q_unit;
            nominal_q_half = column.q_half;

            for (int index = 0; index < columns; index++) begin
                column.v_rst  = nominal_v_rst  + sigma_v_rst  * normal();
                column.v_off  = nominal_v_off  + sigma_v_off  * normal();
                column.beta   = nominal_beta   + sigma_beta   * normal();
                column.q_os0  = nominal_q_os0  + sigma_q_os0  * normal();
                column.q_unit = nominal_q_unit + sigma_q_unit * normal();
                column.q_half = nominal_q_half + sigma_q_half * normal();
                search();
                begin cycle(q_zero); zero_out = at_strobe; end
                if (dout !== 1'b0)
                    errors++;
                else begin
                    begin cycle(q_one); one_out = at_strobe; end
                    if (dout !== 1'b1)
                        errors++;
                end
                threshold = vref + column.v_off;
                margin = 1000.0 * ((zero_out - threshold < threshold - one_out)
                                   ? zero_out - threshold : threshold - one_out);
                if (margin < 50.0)
                    low++;
                if (margin < worst)
                    worst = margin;
                sum    += margin;
                square += margin * margin;
            end
            $display("columns = %0d", columns);
            $display("read_errors = %0d", errors);
            $display("low_margin = %0d", low);
            $display("margin_worst_mv = %.2f", worst);
            $display("margin_mean_mv = %.2f", sum / columns);
            $display("margin_sigma_mv = %.3f",
                     $sqrt(square / columns - (sum / columns) * (sum / columns)));
            $finish;
        end

        // Trim, then a read of "0" and of "1"
        search();
        begin cycle(q_zero); zero_out = at_strobe; end
        begin cycle(q_one); one_out = at_strobe; end
        $display("model_code = %0d", code);
        $display("model_zero_mv = %.2f", 1000.0 * zero_out);
        $display("model_one_mv = %.2f", 1000.0 * one_out);
        $display("model_vsig_mv = %.2f", 1000.0 * (zero_out - one_out));
        $display("model_mid_err_mv = %.2f", 1000.0 * ((zero_out + one_out) / 2.0 - vref));
        $finish;
    end

endmodule
