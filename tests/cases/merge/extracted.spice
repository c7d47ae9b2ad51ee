* amp, extracted by Magic
.subckt amp in out vdd vss
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.25
X1 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.25
X3 out bias vss vss sky130_fd_pr__nfet_01v8 ad=1.17595 pd=8.4 as=1.17595 ps=8.4 w=8.11 l=4
X4 vss bias out vss sky130_fd_pr__nfet_01v8 ad=1.17595 pd=8.4 as=1.17595 ps=8.4 w=8.11 l=4
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.2k pd=8.4 as=1.2 ps=8.4 w=8.11 l=4
X6 out in sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X7 bias vss vss sky130_fd_pr__res_high_po_0p35 l=35.57
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=8.4 as=1.2 ps=8.4 w=8.11 l=4
X9 bias bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X10 bias bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X11 vss bias bias vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Cw0 out vss 1.5e-14
.ends amp
