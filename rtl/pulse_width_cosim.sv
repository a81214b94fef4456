`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// pulse_width_cosim.sv : d_cosim wrapper of the digitizer logic
// ---------------------------------------------------------------------------
// d_cosim gives the first node of an instance's list to the vector's top bit,
// so an instance lists its nodes in the order of the concatenations below:
//   in  = {clk, rst, hit, str}          e.g. a1 [clk rst hit str]
//   out = {width[7:0], done}            [w7 w6 w5 w4 w3 w2 w1 w0 done] model
module pulse_width_cosim (
    input  logic [3:0] in,
    output logic [8:0] out
);
    pulse_width u_pulse_width (
        .clk   (in[3]),
        .rst   (in[2]),
        .hit   (in[1]),
        .str   (in[0]),
        .width (out[8:1]),
        .done  (out[0])
    );
endmodule
