// dom_or16_mk_2, written by python3 -m char dom_or8_mk_1 dom_or8_1 dom_or16_mk_2 dom_a21o_mk_1 dom_and4_mk_1 from the tt_025C_1v80 Liberty
`timescale 1ns / 1ps
`default_nettype none

module dom_or16_mk_2 (A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15, CLK, Z);
    input A0;
    input A1;
    input A2;
    input A3;
    input A4;
    input A5;
    input A6;
    input A7;
    input A8;
    input A9;
    input A10;
    input A11;
    input A12;
    input A13;
    input A14;
    input A15;
    input CLK;
    output Z;

    // Z falls one precharge delay after CLK, so a falling-edge flip-flop still samples the evaluated value
    assign #(0, 0.512) Z = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15);

    specify
        (posedge CLK => (Z +: 1'b1)) = (0.206, 0.206);
        (negedge CLK => (Z -: 1'b0)) = (0.512, 0.512);
        (A0 +=> Z) = (0.212, 0.212);
        (A1 +=> Z) = (0.212, 0.212);
        (A2 +=> Z) = (0.212, 0.212);
        (A3 +=> Z) = (0.212, 0.212);
        (A4 +=> Z) = (0.212, 0.212);
        (A5 +=> Z) = (0.212, 0.212);
        (A6 +=> Z) = (0.212, 0.212);
        (A7 +=> Z) = (0.212, 0.212);
        (A8 +=> Z) = (0.212, 0.212);
        (A9 +=> Z) = (0.212, 0.212);
        (A10 +=> Z) = (0.212, 0.212);
        (A11 +=> Z) = (0.212, 0.212);
        (A12 +=> Z) = (0.212, 0.212);
        (A13 +=> Z) = (0.212, 0.212);
        (A14 +=> Z) = (0.212, 0.212);
        (A15 +=> Z) = (0.212, 0.212);
        $setuphold(posedge CLK, negedge A0, -0.076, 0.442);
        $setup(posedge A0, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A0, -0.047);
        $setuphold(posedge CLK, negedge A1, -0.076, 0.442);
        $setup(posedge A1, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A1, -0.047);
        $setuphold(posedge CLK, negedge A2, -0.076, 0.442);
        $setup(posedge A2, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A2, -0.047);
        $setuphold(posedge CLK, negedge A3, -0.076, 0.442);
        $setup(posedge A3, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A3, -0.047);
        $setuphold(posedge CLK, negedge A4, -0.076, 0.442);
        $setup(posedge A4, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A4, -0.047);
        $setuphold(posedge CLK, negedge A5, -0.076, 0.442);
        $setup(posedge A5, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A5, -0.047);
        $setuphold(posedge CLK, negedge A6, -0.076, 0.442);
        $setup(posedge A6, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A6, -0.047);
        $setuphold(posedge CLK, negedge A7, -0.076, 0.442);
        $setup(posedge A7, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A7, -0.047);
        $setuphold(posedge CLK, negedge A8, -0.076, 0.442);
        $setup(posedge A8, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A8, -0.047);
        $setuphold(posedge CLK, negedge A9, -0.076, 0.442);
        $setup(posedge A9, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A9, -0.047);
        $setuphold(posedge CLK, negedge A10, -0.076, 0.442);
        $setup(posedge A10, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A10, -0.047);
        $setuphold(posedge CLK, negedge A11, -0.076, 0.442);
        $setup(posedge A11, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A11, -0.047);
        $setuphold(posedge CLK, negedge A12, -0.076, 0.442);
        $setup(posedge A12, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A12, -0.047);
        $setuphold(posedge CLK, negedge A13, -0.076, 0.442);
        $setup(posedge A13, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A13, -0.047);
        $setuphold(posedge CLK, negedge A14, -0.076, 0.442);
        $setup(posedge A14, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A14, -0.047);
        $setuphold(posedge CLK, negedge A15, -0.076, 0.442);
        $setup(posedge A15, posedge CLK, 0.246);
        $hold(negedge CLK, posedge A15, -0.047);
    endspecify
endmodule

`default_nettype wire
