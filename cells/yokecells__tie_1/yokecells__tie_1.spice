* yokecells__tie_1: tie-high / tie-low cell (the kit's conb_1 pins HI and LO), drive 1.
* Hand-written reference schematic for LVS; never derived from layout.
* No gate sits on a rail (an ESD event on a rail reaches no gate oxide directly), and no loop:
* each node is driven by one device whose gate comes from the node before it, so the cell has
* one DC state. MPB, diode-connected, holds bh near VPWR (nothing pulls bh down); bh turns MNB
* on, which holds bl at VGND (nothing pulls bl up); bl turns MP1 on (HI at VPWR), HI turns MN1
* on (LO at VGND). cell.yaml records the power-up study.
.subckt yokecells__tie_1 VGND VNB VPB VPWR HI LO
XMPB bh bh VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XMNB bl bh VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 HI bl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
