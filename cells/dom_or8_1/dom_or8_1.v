// dom_or8_1, written by python3 -m char dom_or8_mk_1 dom_or8_1 dom_or16_mk_2 dom_a21o_mk_1 dom_and4_mk_1 from the tt_025C_1v80 Liberty
`timescale 1ns / 1ps
`default_nettype none

module dom_or8_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, Z);
    input A0;
    input A1;
    input A2;
    input A3;
    input A4;
    input A5;
    input A6;
    input A7;
    input CLK;
    output Z;

    // Z falls one precharge delay after CLK, so a falling-edge flip-flop still samples the evaluated value
    assign #(0, 0.590) Z = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7);

    specify
        (posedge CLK => (Z +: 1'b1)) = (0.162, 0.162);
        (negedge CLK => (Z -: 1'b0)) = (0.590, 0.590);
        (A0 +=> Z) = (0.172, 0.172);
        (A1 +=> Z) = (0.172, 0.172);
        (A2 +=> Z) = (0.172, 0.172);
        (A3 +=> Z) = (0.172, 0.172);
        (A4 +=> Z) = (0.172, 0.172);
        (A5 +=> Z) = (0.172, 0.172);
        (A6 +=> Z) = (0.172, 0.172);
        (A7 +=> Z) = (0.172, 0.172);
        $setuphold(posedge CLK, negedge A0, 0.329, 0.442);
        $setup(posedge A0, posedge CLK, 0.284);
        $hold(negedge CLK, posedge A0, -0.043);
        $setuphold(posedge CLK, negedge A1, 0.333, 0.442);
        $setup(posedge A1, posedge CLK, 0.284);
        $hold(negedge CLK, posedge A1, -0.043);
        $setuphold(posedge CLK, negedge A2, 0.324, 0.442);
        $setup(posedge A2, posedge CLK, 0.284);
        $hold(negedge CLK, posedge A2, -0.043);
        $setuphold(posedge CLK, negedge A3, 0.328, 0.442);
        $setup(posedge A3, posedge CLK, 0.284);
        $hold(negedge CLK, posedge A3, -0.043);
        $setuphold(posedge CLK, negedge A4, 0.329, 0.442);
        $setup(posedge A4, posedge CLK, 0.284);
        $hold(negedge CLK, posedge A4, -0.043);
        $setuphold(posedge CLK, negedge A5, 0.328, 0.442);
        $setup(posedge A5, posedge CLK, 0.284);
        $hold(negedge CLK, posedge A5, -0.043);
        $setuphold(posedge CLK, negedge A6, 0.328, 0.442);
        $setup(posedge A6, posedge CLK, 0.284);
        $hold(negedge CLK, posedge A6, -0.043);
        $setuphold(posedge CLK, negedge A7, 0.333, 0.442);
        $setup(posedge A7, posedge CLK, 0.284);
        $hold(negedge CLK, posedge A7, -0.043);
    endspecify
endmodule

`default_nettype wire
