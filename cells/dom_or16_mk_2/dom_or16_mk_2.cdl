* dom_or16_mk_2 written by ibkeep gen cells/dom_or16_mk_2/dom_or16_mk_2.spec
.SUBCKT dom_or16_mk_2 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK VGND VNB VPB VPWR Z
XMN_PDN_A0 X A0 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A1 X A1 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A2 X A2 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A3 X A3 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A4 X A4 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A5 X A5 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A6 X A6 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A7 X A7 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A8 X A8 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A9 X A9 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A10 X A10 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A11 X A11 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A12 X A12 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A13 X A13 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A14 X A14 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_PDN_A15 X A15 FOOT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN_FOOT FOOT CLK VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XMP_PRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP_KEEP KEEP Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN_KEEP X CLK KEEP VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_INV Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XMN_INV Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS dom_or16_mk_2
