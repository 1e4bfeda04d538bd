* yamuk__ac2p_1 reference
.SUBCKT yamuk__ac2p_1 A P VGND VNB VPB VPWR Q
*.PININFO A:I P:I VGND:I VNB:I VPB:I VPWR:I Q:O
* pull-down A.(P + Q) from SN
MNa SN A nda VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNp VGND P nda VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNq VGND Q nda VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-up A + P.Q, the dual in pfets
MPa SN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPp SN P pdp VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPq pdp Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output inverter
MNinv Q SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPinv Q SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS yamuk__ac2p_1
