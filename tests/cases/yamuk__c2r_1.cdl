* yamuk__c2r_1 reference
.SUBCKT yamuk__c2r_1 A B RESET_B VGND VNB VPB VPWR Q
*.PININFO A:I B:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Q:O
* majority pull-down, A.B and Q.(A + B) from SN to the reset foot
MNab0 SN A ndab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNab1 ndab B ndfoot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNq SN Q ndq VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNqa ndfoot A ndq VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNqb ndfoot B ndq VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* reset foot
MNreset ndfoot RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* majority pull-up, the same topology in pfets
MPab0 SN A pdab VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPab1 pdab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPq SN Q pdq VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPqa VPWR A pdq VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPqb VPWR B pdq VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* reset pull-up
MPreset SN RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output inverter
MNinv Q SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPinv Q SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS yamuk__c2r_1
