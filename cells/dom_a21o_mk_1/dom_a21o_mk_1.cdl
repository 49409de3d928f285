* dom_a21o_mk_1 written by ibkeep gen cells/dom_a21o_mk_1/dom_a21o_mk_1.spec
.SUBCKT dom_a21o_mk_1 A1 A2 B1 CLK VGND VNB VPB VPWR Z
XMN_PDN_A1 X A1 SER1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A2 SER1 A2 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_B1 X B1 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_FOOT FOOT CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP_PRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP_KEEP KEEP Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_KEEP X CLK KEEP VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_INV Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XMN_INV Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS dom_a21o_mk_1
