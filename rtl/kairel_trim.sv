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
    input  logic       HS,
    output logic [3:0] CODE,
    output logic       BUSY,
    output logic       DONE
);

    logic [3:0] code_std;
    logic [3:0] code_hs;
    logic       done_std;
    logic       done_hs;
    logic [3:0] trial;
    logic       mode;

    // Mode on the pins
    logic       shown;
    logic [3:0] searched;
    logic [3:0] decided;

    // While BUSY the pins show the register under search, so a change of HS
    // shows only once the next clock has ended the search.
    assign shown    = BUSY ? mode : HS;
    assign CODE     = shown ? code_hs : code_std;
    assign DONE     = shown ? done_hs : done_std;

    // DOUT = 0: dummy above VREF, drop the bit
    assign searched = mode ? code_hs : code_std;
    assign decided  = (searched & ~trial) | (DOUT ? trial : 4'b0000) | (trial >> 1);

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            code_std <= 4'b1000;
            code_hs  <= 4'b1000;
            done_std <= 1'b0;
            done_hs  <= 1'b0;
            trial    <= 4'b0000;
            mode     <= 1'b0;
            BUSY     <= 1'b0;
        end else if (START) begin
            if (HS) begin
                code_hs  <= 4'b1000;
                done_hs  <= 1'b0;
            end else begin
                code_std <= 4'b1000;
                done_std <= 1'b0;
            end
            trial <= 4'b1000;
            mode  <= HS;
            BUSY  <= 1'b1;
        end else if (BUSY) begin
            // A read in the other mode is not a decision. The search ends, and
            // its register keeps the bits decided so far with its flag low.
            if (HS != mode) begin
                BUSY <= 1'b0;
            end else begin
                if (mode)
                    code_hs  <= decided;
                else
                    code_std <= decided;
                trial <= trial >> 1;
                if (trial[0]) begin
                    BUSY <= 1'b0;
                    if (mode)
                        done_hs  <= 1'b1;
                    else
                        done_std <= 1'b1;
                end
            end
        end else if (CODE_LD) begin
            if (HS) begin
                code_hs  <= CODE_IN;
                done_hs  <= 1'b0;
            end else begin
                code_std <= CODE_IN;
                done_std <= 1'b0;
            end
        end
    end

endmodule
