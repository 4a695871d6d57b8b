* yokecells__gsrf2_1: GDI F2 SR latch (Morgenshtein, Moreinis, Ginosar, Fig. 6b), drive 1.
* Hand-written reference schematic for LVS; never derived from layout.
* Two GDI F2 cells (out = !G | N: pMOS source on VPWR, nMOS source on the diffusion input N,
* common gate G from the other cell's node), cross-coupled: ns = !nr | S, nr = !ns | R.
* S=1 forces ns high and so nr low (set); R=1 forces nr high (reset); S=R=0 holds, both nodes
* driven (the low node through its nMOS from the low input, the high one by its pMOS).
* Bodies on VPB/VNB. Restoring inverters: Q = !nr, Q_N = !ns.
* Sizing (ngspice study, cell.yaml): the pMOS is a weak two-device stack (0.42/0.23 each) and
* the nMOS two fingers of 0.65/0.23, so the nMOS whose gate only reaches VPWR - Vtn through the
* other cell's pass device still wins the fight at ss and fs -40C; L 0.23 nMOS pass a higher
* level and conduct more there than L 0.15.
.subckt yokecells__gsrf2_1 S R VGND VNB VPB VPWR Q Q_N
* GDI F2 cell of S: gate nr
XMPS1 xs nr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.23
XMPS2 ns nr xs VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.23
XMNS1 ns nr S VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.23
XMNS2 S nr ns VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.23
* GDI F2 cell of R: gate ns
XMPR1 VPWR ns xr VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.23
XMPR2 xr ns nr VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.23
XMNR1 R ns nr VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.23
XMNR2 nr ns R VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.23
* restoring inverters
XMPQ Q nr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMNQ Q nr VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQN Q_N ns VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMNQN Q_N ns VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
