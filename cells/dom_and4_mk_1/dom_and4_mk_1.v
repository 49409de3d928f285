// dom_and4_mk_1, written by python3 -m char dom_or8_mk_1 dom_or8_1 dom_or16_mk_2 dom_a21o_mk_1 dom_and4_mk_1 from the tt_025C_1v80 Liberty
`timescale 1ns / 1ps
`default_nettype none

module dom_and4_mk_1 (A, B, C, D, CLK, Z);
    input A;
    input B;
    input C;
    input D;
    input CLK;
    output Z;

    // Z falls one precharge delay after CLK, so a falling-edge flip-flop still samples the evaluated value
    assign #(0, 0.426) Z = CLK & (A & B & C & D);

    specify
        (posedge CLK => (Z +: 1'b1)) = (0.269, 0.269);
        (negedge CLK => (Z -: 1'b0)) = (0.426, 0.426);
        (A +=> Z) = (0.248, 0.248);
        (B +=> Z) = (0.262, 0.262);
        (C +=> Z) = (0.270, 0.270);
        (D +=> Z) = (0.274, 0.274);
        $setuphold(posedge CLK, negedge A, -0.111, 0.443);
        $setup(posedge A, posedge CLK, 0.140);
        $hold(negedge CLK, posedge A, -0.000);
        $setuphold(posedge CLK, negedge B, -0.102, 0.408);
        $setup(posedge B, posedge CLK, 0.142);
        $hold(negedge CLK, posedge B, -0.042);
        $setuphold(posedge CLK, negedge C, -0.091, 0.374);
        $setup(posedge C, posedge CLK, 0.140);
        $hold(negedge CLK, posedge C, -0.067);
        $setuphold(posedge CLK, negedge D, -0.080, 0.347);
        $setup(posedge D, posedge CLK, 0.151);
        $hold(negedge CLK, posedge D, -0.085);
    endspecify
endmodule

`default_nettype wire
