* yokecells__c2_1: 2-input symmetric C-element (after Peeters and van Berkel), drive 1.
* Hand-written reference schematic for LVS; never derived from layout.
* The first stage is an inverting majority of A, B and Q (mirror form: A.B + Q.(A+B)),
* the second an inverter that drives Q and feeds Q back, so no node is held by a ratioed keeper.
* Internal nodes: x = !Q; k/kn = the (A|B) branch; m/mn = the series A-B branch.
.subckt yokecells__c2_1 A B VGND VNB VPB VPWR Q
* pull-up: VPWR -(A|B)- k -(Q)- x, and VPWR -(A)- m -(B)- x
XMP1 k B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP2 VPWR A k VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP3 k Q x VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP4 x B m VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XMP5 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* pull-down: the dual-free mirror of the pull-up
XMN1 kn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 VGND A kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 kn Q x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 x B mn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 mn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XMP6 VPWR x Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN6 VGND x Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
