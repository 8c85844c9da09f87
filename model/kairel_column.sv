// ==============================================================================
// kairel_column.sv  Real-number model of the Kairel read column
// ==============================================================================

`timescale 1ns / 1ps

module kairel_column (
    input  logic       RST,
    input  logic       OSE,
    input  logic       PLE,
    input  logic       SAE,
    input  logic [3:0] CODE,
    input  logic       BUSY,
    input  logic       HS,
    input  real        VREF,
    input  real        Q_FE,
    output real        OUT,
    output logic       DOUT
);

    // ------------------------------------------------------------------------
    // Parameters, from the block testbenches of one corner
    // ------------------------------------------------------------------------
    // Charges are in fC, capacitances in fF and levels in V, so fC/fF is V.
    real v_rst  = 0.54;       // inverter trip point after reset
    real beta   = 0.38;       // feedback factor
    real v_off  = 0.0;        // latch offset, OUT - VREF at which DOUT sets
    real c_f    = 600.0;      // feedback capacitor, standard mode
    real beta_hs = 0.31;      // feedback factor in the high-signal mode
    real c_f_hs  = 440.0;     // feedback capacitor in the high-signal mode, C_F0
    real q_os0  = 220.0;      // injected charge at code 0, constant charges included
    real q_unit = 12.5;       // charge of one C_OS code step
    real q_half = 6.3;        // half-step element, in circuit while BUSY is low

    // Chord gain from V_RST to each output level, levels rising
    localparam int GAIN_POINTS = 16;
    real gain_level [0:GAIN_POINTS-1];
    real gain_value [0:GAIN_POINTS-1];
    int  gain_count = 0;

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------
    function automatic real chord_gain(input real level);
        int i;
        if (gain_count == 0)
            return 1.0e6;
        if (level <= gain_level[0])
            return gain_value[0];
        for (i = 1; i < gain_count; i++)
            if (level <= gain_level[i])
                return gain_value[i-1] + (gain_value[i] - gain_value[i-1])
                       * (level - gain_level[i-1]) / (gain_level[i] - gain_level[i-1]);
        return gain_value[gain_count-1];
    endfunction

    function automatic real clip(input real level);
        if (gain_count == 0)
            return level;
        if (level < gain_level[0])
            return gain_level[0];
        if (level > gain_level[gain_count-1])
            return gain_level[gain_count-1];
        return level;
    endfunction

    function automatic real injected(input logic [3:0] code, input logic busy);
        return q_os0 + code * q_unit + (busy ? 0.0 : q_half);
    endfunction

    // Charge that brings OUT to a level in the standard mode, and its inverse
    function automatic real charge_at(input real level);
        return (level - v_rst) * c_f * (1.0 + 1.0 / (chord_gain(level) * beta));
    endfunction

    // OUT = V_RST + Q / (C_F (1 + 1/(A_s beta))), with A_s taken at OUT itself,
    // so a few passes of the fixed point are needed. The high-signal mode has
    // C_F0 alone and its own beta.
    function automatic real settle(input real charge, input logic high = 1'b0);
        real level;
        real cap;
        real factor;
        int  pass;
        cap    = high ? c_f_hs : c_f;
        factor = high ? beta_hs : beta;
        level  = v_rst + charge / cap;
        for (pass = 0; pass < 8; pass++)
            level = v_rst + charge / (cap * (1.0 + 1.0 / (chord_gain(clip(level)) * factor)));
        return clip(level);
    endfunction

    // ------------------------------------------------------------------------
    // Read cycle
    // ------------------------------------------------------------------------
    initial begin
        OUT  = v_rst;
        DOUT = 1'b0;
    end

    always @(posedge RST)
        OUT = v_rst;

    // VOS falls with OSE and puts the C_OS charge onto BL. In the high-signal
    // mode OSE falls with the plate edge, so both charges land together.
    always @(negedge OSE)
        if (!RST && !HS)
            OUT = settle(injected(CODE, BUSY), 1'b0);

    always @(posedge PLE)
        if (!RST)
            OUT = settle(injected(CODE, BUSY) - Q_FE, HS);

    always @(posedge SAE)
        DOUT = (OUT < VREF + v_off);

    // ------------------------------------------------------------------------
    // C_OS charges from dummy reads
    // ------------------------------------------------------------------------
    // Dummy levels at code 0 and 15 with the half step out, and at code 0 with
    // it in. Constant charges (reset switch, VOS edge) land in q_os0.
    task automatic calibrate(input real level_zero, input real level_full,
                             input real level_half, input real q_dummy);
        q_os0  = q_dummy + charge_at(level_zero);
        q_unit = (charge_at(level_full) - charge_at(level_zero)) / 15.0;
        q_half = charge_at(level_half) - charge_at(level_zero);
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // One "name value" pair a line, # starting a comment line. gain_MV lines
    // give the chord gain to the level MV in mV, in rising order. The C_OS
    // charges may come from calibrate instead. Names the model does not use
    // (the cell charges, VREF) are read by the testbench through lookup.
    task automatic load(input string path);
        int    file;
        int    level_mv;
        int    found [0:3];
        string line;
        string name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kairel_column: cannot open %s", path);
        gain_count = 0;
        found      = '{0, 0, 0, 0};
        while ($fgets(line, file)) begin
            if (line == "\n" || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "kairel_column: unreadable line in %s: %s", path, line);
            if ($sscanf(name, "gain_%d", level_mv) == 1) begin
                if (gain_count == GAIN_POINTS)
                    $fatal(1, "kairel_column: more than %0d gain points", GAIN_POINTS);
                if (gain_count > 0 && level_mv / 1000.0 <= gain_level[gain_count-1])
                    $fatal(1, "kairel_column: %s out of order", name);
                gain_level[gain_count] = level_mv / 1000.0;
                gain_value[gain_count] = value;
                gain_count++;
            end
            else if (name == "v_rst")  begin v_rst  = value; found[0]++; end
            else if (name == "beta")   begin beta   = value; found[1]++; end
            else if (name == "v_off")  begin v_off  = value; found[2]++; end
            else if (name == "c_f")    begin c_f    = value; found[3]++; end
            else if (name == "q_os0")  q_os0  = value;
            else if (name == "q_unit") q_unit = value;
            else if (name == "q_half") q_half = value;
            else if (name == "c_f_hs")  c_f_hs  = value;
            else if (name == "beta_hs") beta_hs = value;
        end
        $fclose(file);
        if (found[0] != 1 || found[1] != 1 || found[2] != 1 || found[3] != 1 || gain_count < 2)
            $fatal(1, "kairel_column: %s gives v_rst, beta, v_off, c_f %0d, %0d, %0d, %0d times and %0d gain points",
                   path, found[0], found[1], found[2], found[3], gain_count);
        OUT = v_rst;
    endtask

    // The value of one name in a parameter file, or default where it is absent
    // and a default is given (required = 0)
    task automatic lookup(input string path, input string wanted, input bit required,
                          inout real value);
        int    file;
        int    found;
        string line;
        string name;
        real   number;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kairel_column: cannot open %s", path);
        found = 0;
        while ($fgets(line, file)) begin
            if (line == "\n" || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %f", name, number) != 2)
                $fatal(1, "kairel_column: unreadable line in %s: %s", path, line);
            if (name == wanted) begin
                value = number;
                found++;
            end
        end
        $fclose(file);
        if (found > 1 || (required && found == 0))
            $fatal(1, "kairel_column: %s gives %s %0d times", path, wanted, found);
    endtask

endmodule
