// ==============================================================================
// kairel_trim_cosim.sv  kairel_trim packed for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// The ports are packed into one vector each because the co-simulation bridge
// maps vector bits by position. Bit 9 of ins is the first d_cosim input.
module kairel_trim_cosim (
    input  logic [9:0] ins,
    output logic [5:0] outs
);

    kairel_trim trim (
        .CLK     (ins[0]),
        .RSTN    (ins[1]),
        .START   (ins[2]),
        .DOUT    (ins[3]),
        .CODE_LD (ins[4]),
        .CODE_IN (ins[8:5]),
        .HS      (ins[9]),
        .CODE    (outs[3:0]),
        .BUSY    (outs[4]),
        .DONE    (outs[5])
    );

endmodule
