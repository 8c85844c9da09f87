// ==============================================================================
// kairel_read_cycle.svh  Read cycle of the column model testbenches
// ==============================================================================

// One 42.5 ns cycle, timed as the transistor testbenches (strobe 14 ns), with
// CLK 4 ns after SAE. The including module declares rst, ose, ple, sae, clk,
// q_fe and out.
real after_ose;
real at_strobe;

task automatic cycle(input real charge);
    q_fe = charge;
    rst  = 1'b1;
    #2  ose = 1'b1;
    #8  rst = 1'b0;
    #2  ose = 1'b0;
    #1  after_ose = out;
    #2  ple = 1'b1;
    #14 sae = 1'b1;
    at_strobe = out;
    #2.5 rst = 1'b1;
    #1.5 clk = 1'b1;
    #0.5 ple = 1'b0;
    #4.5 clk = 1'b0;
    #1.5 sae = 1'b0;
    #3;
endtask
