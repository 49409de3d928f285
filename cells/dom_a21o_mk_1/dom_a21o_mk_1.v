// dom_a21o_mk_1, written by python3 -m char dom_or8_mk_1 dom_or8_1 dom_or16_mk_2 dom_a21o_mk_1 dom_and4_mk_1 from the tt_025C_1v80 Liberty
`timescale 1ns / 1ps
`default_nettype none

module dom_a21o_mk_1 (A1, A2, B1, CLK, Z);
    input A1;
    input A2;
    input B1;
    input CLK;
    output Z;

    // Z falls one precharge delay after CLK, so a falling-edge flip-flop still samples the evaluated value
    assign #(0, 0.416) Z = CLK & ((A1 & A2) | B1);

    specify
        (posedge CLK => (Z +: 1'b1)) = (0.188, 0.188);
        (negedge CLK => (Z -: 1'b0)) = (0.416, 0.416);
        (A1 +=> Z) = (0.193, 0.193);
        (A2 +=> Z) = (0.196, 0.196);
        (B1 +=> Z) = (0.159, 0.159);
        $setuphold(posedge CLK, negedge A1, -0.067, 0.396);
        $setup(posedge A1, posedge CLK, 0.231);
        $hold(negedge CLK, posedge A1, -0.043);
        $setuphold(posedge CLK, negedge A2, -0.061, 0.355);
        $setup(posedge A2, posedge CLK, 0.208);
        $hold(negedge CLK, posedge A2, -0.050);
        $setuphold(posedge CLK, negedge B1, -0.047, 0.380);
        $setup(posedge B1, posedge CLK, 0.268);
        $hold(negedge CLK, posedge B1, -0.031);
    endspecify
endmodule

`default_nettype wire
