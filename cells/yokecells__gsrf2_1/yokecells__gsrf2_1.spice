* yokecells__gsrf2_1: GDI F2 SR latch (Morgenshtein, Moreinis, Ginosar, Fig. 6b), drive 1.
* Hand-written reference schematic for LVS; never derived from layout.
* Two GDI F2 cells (out = !G | N: pMOS source on VPWR, nMOS source on the diffusion input N,
* common gate G from the other cell's node), cross-coupled: ns = !nr | S, nr = !ns | R.
* S=1 forces ns high and so nr low (set); R=1 forces nr high (reset); S=R=0 holds, both nodes
* driven (the low node through its nMOS from the low input, the high one by its pMOS).
* Bodies on VPB/VNB. Outputs: Q = !nr, Q_N = !ns.
* Node restorers (study in cell.yaml): the node an input forces high gets only VPWR - Vtn
* through its nMOS and then floats while the other node falls (the nMOS turns off before the
* pMOS turns on), so it sagged back through the output inverter's switching point. Each node
* has an unloaded restoring inverter (kr = !nr, ks = !ns; L 0.23 for a low switching point,
* below the passed level at every corner) driving a pMOS keeper that pulls the node to VPWR
* once it passes that point. The keepers' gates never see the output loads.
.subckt yokecells__gsrf2_1 S R VGND VNB VPB VPWR Q Q_N
* GDI F2 cell of S: gate nr
XMPS ns nr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.23
XMNS ns nr S VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.23
* GDI F2 cell of R: gate ns
XMPR nr ns VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.23
XMNR nr ns R VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.23
* restoring inverters (unloaded) and keepers
XMPKS ks ns VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.23
XMNKS ks ns VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.23
XMPKR kr nr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.23
XMNKR kr nr VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.23
XMKS ns ks VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMKR nr kr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverters
XMPQ Q nr VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMNQ Q nr VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPQN Q_N ns VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMNQN Q_N ns VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
