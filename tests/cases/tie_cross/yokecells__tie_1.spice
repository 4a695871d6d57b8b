* Test input (tests/test_procedures.py): the tie cell's schematic before issue 27, a cross-coupled
* pair with a second state under a DC load. The powerup procedure must fail on it, naming the
* ramps and outputs that come up wrong. Its own text follows, unchanged.
* yokecells__tie_1: tie-high / tie-low cell (the kit's conb_1 pins HI and LO), drive 1.
* Hand-written reference schematic for LVS; never derived from layout.
* No gate sits on a rail: each device's gate is the other device's output, so an ESD event on a
* rail reaches no gate oxide directly, and the pair holds itself: LO=0 keeps the pMOS on (HI=1),
* HI=1 keeps the nMOS on (LO=0). The other state (HI=0, LO=1) has both devices off; with no DC load
* it is no DC solution, but leakage leaves it slowly; power-up lands in the right one (cell.yaml).
.subckt yokecells__tie_1 VGND VNB VPB VPWR HI LO
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
