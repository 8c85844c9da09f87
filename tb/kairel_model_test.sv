// ==============================================================================
// kairel_model_test.sv  Known answers of the column model equations
// ==============================================================================

`timescale 1ns / 1ps

module kairel_model_test;

    logic       rst  = 1'b1;
    logic       ose  = 1'b0;
    logic       ple  = 1'b0;
    logic       sae  = 1'b0;
    logic       clk  = 1'b0;
    logic [3:0] code = 4'd0;
    logic       busy = 1'b1;
    real        vref = 0.5;
    real        q_fe = 0.0;
    real        out;
    logic       dout;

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

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int failures = 0;

    // Written so that a NaN fails as well
    task automatic check_real(input string name, input real value, input real expected,
                              input real tolerance);
        if (!(value - expected <= tolerance && expected - value <= tolerance)) begin
            failures++;
            $display("FAIL %s: %.9g, expected %.9g within %.3g", name, value, expected, tolerance);
        end
    endtask

    task automatic check_bit(input string name, input logic value, input logic expected);
        if (value !== expected) begin
            failures++;
            $display("FAIL %s: %b, expected %b", name, value, expected);
        end
    endtask

    // ------------------------------------------------------------------------
    // Parameter files
    // ------------------------------------------------------------------------
    // v_rst 0.5 V, beta 0.5 and C_F 500 fF in every file, so 100 fC is 200 mV
    // at infinite gain.
    string folder = ".";

    task automatic write_params(input string name, input string gains, output string path);
        int file;
        path = {folder, "/", name};
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model test: cannot write %s", path);
        $fdisplay(file, "# %s, written by kairel_model_test", name);
        $fdisplay(file, "v_rst    0.5");
        $fdisplay(file, "beta     0.5");
        $fdisplay(file, "v_off    0.0");
        $fdisplay(file, "c_f      500");
        $fdisplay(file, "%s", gains);
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------
    // Read cycle through the ports
    // ------------------------------------------------------------------------
    `include "kairel_read_cycle.svh"

    // A read whose OUT lands on a level, and the DOUT it gives
    task automatic read_at(input real level, output logic decision);
        cycle(column.injected(code, busy) - column.charge_at(level));
        decision = dout;
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------
    string flat_high;
    string flat_low;
    string sloped;
    string load_path;
    real   charge;
    real   level;
    real   level_zero;
    real   level_full;
    real   level_half;
    real   busy_out;
    logic  decision;

    initial begin
        void'($value$plusargs("folder=%s", folder));

        // A load alone, for the loader tests of the script tests
        if ($value$plusargs("load=%s", load_path)) begin
            column.load(load_path);
            $display("loaded v_rst %0g beta %0g v_off %0g c_f %0g gain points %0d",
                     column.v_rst, column.beta, column.v_off, column.c_f, column.gain_count);
            $finish;
        end

        write_params("flat_high.params", "gain_100  1e9\ngain_1100 1e9", flat_high);
        write_params("flat_low.params", "gain_100  20\ngain_1100 20", flat_low);
        write_params("sloped.params", "gain_200 20\ngain_400 30\ngain_800 40", sloped);

        // Infinite gain: OUT = V_RST + Q / C_F
        column.load(flat_high);
        check_real("high gain, +100 fC", column.settle(100.0), 0.7, 1.0e-4);
        check_real("high gain, -150 fC", column.settle(-150.0), 0.2, 1.0e-4);
        check_real("high gain, no charge", column.settle(0.0), 0.5, 1.0e-4);

        // A beta = 10 loses 1/11, and A beta = 5 loses 1/6
        column.load(flat_low);
        check_real("A beta 10, +100 fC", column.settle(100.0), 0.5 + 0.2 * 10.0 / 11.0, 1.0e-9);
        check_real("A beta 10, -100 fC", column.settle(-100.0), 0.5 - 0.2 * 10.0 / 11.0, 1.0e-9);
        check_real("A beta 10, charge at 0.6 V", column.charge_at(0.6), 55.0, 1.0e-9);
        column.beta = 0.25;
        check_real("A beta 5, +100 fC", column.settle(100.0), 0.5 + 0.2 * 5.0 / 6.0, 1.0e-9);
        column.beta = 0.5;

        // Chord gain at a point, between points and beyond the ends
        column.load(sloped);
        check_real("gain at 400 mV", column.chord_gain(0.4), 30.0, 1.0e-9);
        check_real("gain at 250 mV", column.chord_gain(0.25), 22.5, 1.0e-9);
        check_real("gain at 600 mV", column.chord_gain(0.6), 35.0, 1.0e-9);
        check_real("gain at 200 mV", column.chord_gain(0.2), 20.0, 1.0e-9);
        check_real("gain at 800 mV", column.chord_gain(0.8), 40.0, 1.0e-9);
        check_real("gain below the table", column.chord_gain(0.1), 20.0, 1.0e-9);
        check_real("gain above the table", column.chord_gain(1.0), 40.0, 1.0e-9);

        // OUT on the gain table and at its ends. 52.857 fC is 100 mV x 500 fF
        // x (1 + 1/17.5), and -108 fC is -200 mV x 500 fF x (1 + 1/12.5).
        check_real("OUT at 600 mV", column.settle(50.0 * (1.0 + 1.0 / 17.5)), 0.6, 1.0e-9);
        check_real("OUT at 300 mV", column.settle(-108.0), 0.3, 1.0e-9);
        check_real("OUT clipped high", column.settle(400.0), 0.8, 1.0e-12);
        check_real("OUT clipped low", column.settle(-400.0), 0.2, 1.0e-12);
        check_real("level clipped high", column.clip(0.95), 0.8, 1.0e-12);
        check_real("level clipped low", column.clip(0.05), 0.2, 1.0e-12);
        check_real("level inside", column.clip(0.45), 0.45, 1.0e-12);

        // charge_at inverts settle across the table
        for (int step = 0; step < 9; step++) begin
            charge = -160.0 + 38.0 * step;
            check_real($sformatf("charge_at(settle(%0g fC))", charge),
                       column.charge_at(column.settle(charge)), charge, 1.0e-6);
        end

        // Injected charge, the half step only while BUSY is low
        column.q_os0  = 200.0;
        column.q_unit = 10.0;
        column.q_half = 5.0;
        check_real("injected, code 0", column.injected(4'd0, 1'b1), 200.0, 1.0e-12);
        check_real("injected, code 3", column.injected(4'd3, 1'b1), 230.0, 1.0e-12);
        check_real("injected, code 3, half step", column.injected(4'd3, 1'b0), 235.0, 1.0e-12);
        check_real("injected, code 15", column.injected(4'd15, 1'b1), 350.0, 1.0e-12);
        check_real("injected, code 15, half step", column.injected(4'd15, 1'b0), 355.0, 1.0e-12);

        // Calibration from dummy levels made by settle, with 230 fC on the dummy
        level_zero = column.settle(column.injected(4'd0, 1'b1) - 230.0);
        level_full = column.settle(column.injected(4'd15, 1'b1) - 230.0);
        level_half = column.settle(column.injected(4'd0, 1'b0) - 230.0);
        column.q_os0  = 0.0;
        column.q_unit = 0.0;
        column.q_half = 0.0;
        column.calibrate(level_zero, level_full, level_half, 230.0);
        check_real("calibrated q_os0", column.q_os0, 200.0, 1.0e-6);
        check_real("calibrated q_unit", column.q_unit, 10.0, 1.0e-6);
        check_real("calibrated q_half", column.q_half, 5.0, 1.0e-6);

        // Read cycles at infinite gain: 200 fC + 3 x 10 fC on BL, then 230 fC less
        column.load(flat_high);
        column.q_os0  = 200.0;
        column.q_unit = 10.0;
        column.q_half = 5.0;
        code = 4'd3;
        busy = 1'b1;
        cycle(230.0);
        check_real("OUT after OSE falls", after_ose, 0.96, 1.0e-4);
        check_real("OUT at the strobe", at_strobe, 0.5, 1.0e-4);
        check_real("OUT after reset", out, 0.5, 1.0e-12);
        busy_out = at_strobe;
        busy = 1'b0;
        cycle(230.0);
        check_real("half step, OUT after OSE falls", after_ose, 0.97, 1.0e-4);
        check_real("half step in OUT", at_strobe - busy_out, 0.01, 1.0e-6);
        busy = 1'b1;

        // DOUT against VREF + v_off, 3 and 7 mV from VREF, offset of either sign
        vref = 0.5;
        column.v_off = 0.005;
        read_at(0.503, decision);
        check_bit("v_off +5 mV, OUT VREF + 3 mV", decision, 1'b1);
        read_at(0.507, decision);
        check_bit("v_off +5 mV, OUT VREF + 7 mV", decision, 1'b0);
        column.v_off = -0.005;
        read_at(0.497, decision);
        check_bit("v_off -5 mV, OUT VREF - 3 mV", decision, 1'b0);
        read_at(0.493, decision);
        check_bit("v_off -5 mV, OUT VREF - 7 mV", decision, 1'b1);
        column.v_off = 0.0;
        read_at(0.499, decision);
        check_bit("no offset, OUT VREF - 1 mV", decision, 1'b1);
        read_at(0.501, decision);
        check_bit("no offset, OUT VREF + 1 mV", decision, 1'b0);

        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "model test: %0d failures", failures);
        $finish;
    end

endmodule
