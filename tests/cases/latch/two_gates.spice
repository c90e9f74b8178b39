* Q pulled up and down by transistors on different gates
.subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 D SLEEP_B VGND VNB VPB VPWR Q
X0 a_27_47 SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X1 a_27_47 SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 a_476_47 a_27_47 D VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
X3 a_629_21 a_476_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 a_629_21 a_476_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Q a_476_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 Q a_629_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 Q VGND 1e-16
.ends sky130_fd_sc_hd__lpflow_inputisolatch_1
