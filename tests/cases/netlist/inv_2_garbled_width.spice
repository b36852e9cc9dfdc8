* sky130_fd_sc_hdll__inv_2 with a width of X2 that is no number
.subckt sky130_fd_sc_hdll__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.27 ps=2.54 w=1 l=0.18
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.2015 ps=1.92 w=0.65 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.104 ps=0.97 w=abc l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.145 ps=1.29 w=1 l=0.18
Cw0 A VGND 6.916e-17
Cw1 A VNB 2.0661e-16
Cw2 A VPB 8.244e-17
Cw3 A VPWR 7.629e-17
Cw4 A Y 1.0107e-16
Cw5 VGND VNB 3.1934e-16
Cw6 VGND VPB 1.342e-17
Cw7 VGND VPWR 5.499e-17
Cw8 VGND Y 1.5625e-16
Cw9 VNB VPB 4.2757e-16
Cw10 VNB VPWR 2.7601e-16
Cw11 VNB Y 3.202e-17
Cw12 VPB VPWR 8.451e-17
Cw13 VPB Y 6.96e-18
Cw14 VPWR Y 2.0591e-16
.ends sky130_fd_sc_hdll__inv_2
