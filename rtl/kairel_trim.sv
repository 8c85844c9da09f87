// ==============================================================================
// kairel_trim.sv  C_OS trim search, 4-bit successive approximation
// ==============================================================================

`timescale 1ns / 1ps

module kairel_trim (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       START,
    input  logic       DOUT,
    input  logic       CODE_LD,
    input  logic [3:0] CODE_IN,
    output logic [3:0] CODE,
    output logic       BUSY,
    output logic       DONE
);

    logic [3:0] trial;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            CODE  <= 4'b1000;
            trial <= 4'b0000;
            BUSY  <= 1'b0;
            DONE  <= 1'b0;
        end else if (START) begin
            CODE  <= 4'b1000;
            trial <= 4'b1000;
            BUSY  <= 1'b1;
            DONE  <= 1'b0;
        end else if (BUSY) begin
            // DOUT = 0: dummy above VREF, drop the bit
            CODE  <= (CODE & ~trial) | (DOUT ? trial : 4'b0000) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                BUSY <= 1'b0;
                DONE <= 1'b1;
            end
        end else if (CODE_LD) begin
            CODE <= CODE_IN;
            DONE <= 1'b0;
        end
    end

endmodule
