// Lescad sequencer for d_cosim

`timescale 1ns / 1ps

// ngspice's Icarus shim hangs on an output port wider than 32 bits that has a
// one among its low bits, so the outputs are split into two ports.
module lescad_seq_cosim (
    input  wire [2:0]  inputs,
    output wire [19:0] switches,
    output wire [22:0] others
);

    lescad_seq sequencer (
        .clk(inputs[2]),
        .rst_n(inputs[1]),
        .cmp(inputs[0]),
        .n1_s1(switches[19]), .n1_s2(switches[18]), .n1_s3(switches[17]), .n1_s4(switches[16]), .n1_s6(switches[15]),
        .n2_s1(switches[14]), .n2_s2(switches[13]), .n2_s3(switches[12]), .n2_s4(switches[11]), .n2_s6(switches[10]),
        .p1_s1(switches[9]), .p1_s2(switches[8]), .p1_s3(switches[7]), .p1_s4(switches[6]), .p1_s6(switches[5]),
        .p2_s1(switches[4]), .p2_s2(switches[3]), .p2_s3(switches[2]), .p2_s4(switches[1]), .p2_s6(switches[0]),
        .snk0_a(others[22]), .snk1_a(others[21]), .snk2_a(others[20]),
        .src0_a(others[19]), .src0_b(others[18]), .src1_b(others[17]), .src2_b(others[16]),
        .in_a(others[15]),
        .cmp_sel_a(others[14]), .cmp_sel_b(others[13]), .cmp_rst(others[12]), .cmp_lat(others[11]),
        .code(others[10:1]),
        .valid(others[0])
    );

endmodule
