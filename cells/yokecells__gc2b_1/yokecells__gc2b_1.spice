* yokecells__gc2b_1: buffered static GDI C-element with input A inverted by diffusion rewiring
* (Morgenshtein, Moreinis, Ginosar: Fig. 3c buffered form, Fig. 7 inverted input), drive 1.
* Hand-written reference schematic for LVS; never derived from layout.
* Q = C(!A_N, B). B is buffered inside the cell (B -> bn -> bi): the pin drives two gates, bi the
* diffusion. Two GDI cells in series from bi (diffusion) to the core node k, the first gated
* by A_N. Rewired for the inverted input, the pMOS pair passes bi to k when A_N=0 and qp=0 (only a 1
* can then flip k: a strong pMOS '1'), the nMOS pair when A_N=1 and Q=1 (a strong nMOS '0'). k is
* restored by kb = !k; the output inverter gives Q = !kb. The second GDI cell's two devices take
* two restored copies of the output: the nMOS Q, the pMOS qp = !kb from a low-threshold inverter,
* so each pass device stays on until the keeper latch (kb -> k) has flipped past its own
* threshold; from Q alone the pMOS pair let the set vector hold a mid-level DC point (cell.yaml).
* The keeper: pMOS 0.65/1.0, nMOS 0.42/4.0 (the nMOS is the one B must overpower).
* Bodies on VPB/VNB. Sizing and keeper study: cell.yaml.
.subckt yokecells__gc2b_1 A_N B VGND VNB VPB VPWR Q
* input buffer of B: bn = !B, bi = !bn drives the common diffusion
XMPB1 VPWR B bn VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMNB1 VGND B bn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB2 VPWR bn bi VPB sky130_fd_pr__pfet_01v8_hvt w=1.94 l=0.15
XMNB2 VGND bn bi VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
* GDI cell of A_N (common diffusion bi)
XMP1 x A_N bi VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN1 y A_N bi VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* second GDI cell (common diffusion k): pMOS gated by qp, nMOS by Q
XMP2 k qp x VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN2 k Q y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* keeper: weak feedback inverter kb -> k
XMPK k kb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=1
XMNK k kb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4
* restoring inverter kb = !k
XMP3 VPWR k kb VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN3 VGND k kb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* low-threshold copy of the output, qp = !kb
XMPF VPWR kb qp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
XMNF VGND kb qp VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output inverter Q = !kb
XMP4 VPWR kb Q VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN4 VGND kb Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
