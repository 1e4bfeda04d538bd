* yamuk__c2_2 reference
.SUBCKT yamuk__c2_2 A B VGND VNB VPB VPWR Q
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Q:O
* majority pull-down, A.B and Q.(A + B) from SN
MNab0 SN A ndab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNab1 ndab B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNq SN Q ndq VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNqa VGND A ndq VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNqb VGND B ndq VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* majority pull-up, the same topology in pfets
MPab0 SN A pdab VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPab1 pdab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPq SN Q pdq VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPqa VPWR A pdq VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPqb VPWR B pdq VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output inverter, two fingers
* Each finger is its own line, not m=2 or one wider device, because the
* comparison pairs devices one to one.
MNinv0 Q SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNinv1 Q SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPinv0 Q SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPinv1 Q SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS yamuk__c2_2
