* tests/cases/calib/parasitic.spice: netlists for tests/test_calibration.py (the independent
* bench's netlist reader): one with wiring parasitics and diffusion areas, one without .ends.
.subckt case_pex A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.17 as=0.17 pd=1.82 ps=1.82
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Y VGND 0.5f
C1 A VGND 0.2f
R0 Y Y2 10
.ends
.subckt case_sch A VGND VNB VPB VPWR
+ Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt case_open A Y
X0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
