* The kit's maj3_1 (extracted from its own layout, included before this file by make) with its
* output X on input C: a 2-input C-element with pins A B and X.
* kit pins: A B C VGND VNB VPB VPWR X
.subckt kitref__maj3fb_1 A B VGND VNB VPB VPWR X
Xmaj A B X VGND VNB VPB VPWR X sky130_fd_sc_hd__maj3_1
.ends
