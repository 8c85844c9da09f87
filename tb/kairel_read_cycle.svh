// ==============================================================================
// kairel_read_cycle.svh  Read cycle of the column model testbenches
// ==============================================================================

// One 50 ns cycle, timed as the transistor testbenches, with CLK 4 ns after
// SAE. The including module declares rst, ose, ple, sae, clk, q_fe and out.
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
    #19 sae = 1'b1;
    at_strobe = out;
    #4  clk = 1'b1;
    #2  rst = 1'b1;
    #2  ple = 1'b0;
    #3  clk = 1'b0;
    #2  sae = 1'b0;
    #3;
endtask
