* yamuk__mutex2_1 reference
.SUBCKT yamuk__mutex2_1 R1 R2 VGND VNB VPB VPWR G1 G2
*.PININFO R1:I R2:I VGND:I VNB:I VPB:I VPWR:I G1:O G2:O
* latch NAND, X1 = !(R1.X2)
MNr1 X1 R1 nd1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNx2 nd1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPr1 X1 R1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPx2 X1 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* latch NAND, X2 = !(R2.X1)
MNr2 X2 R2 nd2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNx1 nd2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPr2 X2 R2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPx1 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* metastability filter, each pfet sourced from the other latch node
* Each filter nfet has two fingers, so that at handover under 10 fF the
* released grant is low before the other one rises.
MNg1a G1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNg1b G1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPg1 G1 X1 X2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MNg2a G2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNg2b G2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPg2 G2 X2 X1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS yamuk__mutex2_1
