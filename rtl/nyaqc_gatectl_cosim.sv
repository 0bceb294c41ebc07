// nyaqc_gatectl_cosim: nyaqc_gatectl with one input vector and one output vector, for ngspice's
// d_cosim with Icarus (simulation="ivlng"); build: make rtl (build/rtl/nyaqc_gatectl_cosim.vvp).
//
// d_cosim maps the first node of a port's node list to the port's most significant bit, so
// the node lists in a deck read left to right as the vectors below:
//   cosim_in[19:0]  = {clk, rst_n, trig, delay[7:0], width[7:0], det_l}
//                      19   18     17    16..9       8..1        0
//   cosim_out[9:0]  = {arm, count[7:0], done}
//                      9    8..1        0
// Deck:  adut [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_l]
//        +    [arm c7 c6 c5 c4 c3 c2 c1 c0 done] gatectl
// The time unit is 1 ps: the shim advances Verilog time in whole units.
`timescale 1ps / 1ps

module nyaqc_gatectl_cosim (
    input  wire [19:0] cosim_in,
    output wire [9:0]  cosim_out
);

    wire       arm, done;
    wire [7:0] count;

    nyaqc_gatectl u_gatectl (
        .clk   (cosim_in[19]),
        .rst_n (cosim_in[18]),
        .trig  (cosim_in[17]),
        .delay (cosim_in[16:9]),
        .width (cosim_in[8:1]),
        .det_l (cosim_in[0]),
        .arm   (arm),
        .count (count),
        .done  (done)
    );

    assign cosim_out = {arm, count, done};

endmodule
