v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=ib_csa}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=ib_ota1}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=ib_ota2}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=ib_buf}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=vg1}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=vbl}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vss}
T {REFERENCE} 0 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MN0C L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 80 160 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 190 0 1 {name=l3 sig_type=std_logic lab=z0}
C {devices/lab_pin.sym} 120 160 0 1 {name=l4 sig_type=std_logic lab=vss}
T {self-cascode, wide for low Vds of MN0} 160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=MN0 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 1 {name=l5 sig_type=std_logic lab=z0}
C {devices/lab_pin.sym} 500 160 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 160 0 1 {name=l8 sig_type=std_logic lab=vss}
T {ibias diode, 10 uA, 32 um2 for 1/f} 580 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 160 0 0 {name=MN1C L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 130 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 160 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 960 190 0 1 {name=l11 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 960 160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {self-cascode} 1000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 160 0 0 {name=MN1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l13 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 1340 160 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {10 uA into vbp} 1420 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 160 0 0 {name=MN2C L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l17 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1760 160 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l19 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {self-cascode} 1840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 160 0 0 {name=MN2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l21 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2220 190 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {5 uA into vbpc} 2260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 420 0 0 {name=MP1 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 1 {name=l25 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 80 420 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 390 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 420 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {mirror reference, 10 uA} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 420 0 0 {name=MP1C L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 420 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 540 390 0 1 {name=l31 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 540 420 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {wide-swing cascode} 580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 420 0 0 {name=MP2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 450 0 1 {name=l33 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 920 420 0 0 {name=l34 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 960 390 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 420 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {low W/L leaves Vds margin for MP1} 1000 460 0 0 0.2 0.2 {}
T {CURRENT OUTPUTS} 0 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 680 0 0 {name=MP_csa L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 710 0 1 {name=l37 sig_type=std_logic lab=x_csa}
C {devices/lab_pin.sym} 80 680 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 650 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 680 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matches MP1, 10 uA} 160 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 680 0 0 {name=MPC_csa L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 710 0 1 {name=l41 sig_type=std_logic lab=ib_csa}
C {devices/lab_pin.sym} 500 680 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 540 650 0 1 {name=l43 sig_type=std_logic lab=x_csa}
C {devices/lab_pin.sym} 540 680 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {cascode, flat over the pin range} 580 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 680 0 0 {name=MP_ota1 L=8 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 710 0 1 {name=l45 sig_type=std_logic lab=x_ota1}
C {devices/lab_pin.sym} 920 680 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 960 650 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 680 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {0.75 of MP1, 7.5 uA, OTA1's pair noise reaches the PZ line} 1000 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 680 0 0 {name=MPC_ota1 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 710 0 1 {name=l49 sig_type=std_logic lab=ib_ota1}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l50 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1380 650 0 1 {name=l51 sig_type=std_logic lab=x_ota1}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {cascode, flat over the pin range} 1420 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 680 0 0 {name=MP_ota2 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 710 0 1 {name=l53 sig_type=std_logic lab=x_ota2}
C {devices/lab_pin.sym} 1760 680 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1800 650 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 680 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {half of MP1, 5 uA} 1840 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 680 0 0 {name=MPC_ota2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 710 0 1 {name=l57 sig_type=std_logic lab=ib_ota2}
C {devices/lab_pin.sym} 2180 680 0 0 {name=l58 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l59 sig_type=std_logic lab=x_ota2}
C {devices/lab_pin.sym} 2220 680 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {cascode, flat over the pin range} 2260 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 940 0 0 {name=MP_buf L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 1 {name=l61 sig_type=std_logic lab=x_buf}
C {devices/lab_pin.sym} 80 940 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 910 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 940 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {half of MP1, 5 uA} 160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 940 0 0 {name=MPC_buf L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 1 {name=l65 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 500 940 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 540 910 0 1 {name=l67 sig_type=std_logic lab=x_buf}
C {devices/lab_pin.sym} 540 940 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {cascode, flat over the pin range} 580 980 0 0 0.2 0.2 {}
T {VG1 DIVIDER} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 1200 0 0 {name=RG0 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 1170 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 1230 0 0 {name=l70 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l71 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 130 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=RG1 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l72 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l73 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l74 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 550 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1200 0 0 {name=RG2 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 940 1170 0 0 {name=l75 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 940 1230 0 0 {name=l76 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l77 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 970 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1200 0 0 {name=RG3 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1360 1170 0 0 {name=l78 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1360 1230 0 0 {name=l79 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 1390 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 1200 0 0 {name=RG4 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1780 1170 0 0 {name=l81 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 1780 1230 0 0 {name=l82 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l83 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 1810 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1200 0 0 {name=RG5 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l84 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l85 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l86 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 2230 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1460 0 0 {name=RG6 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 1430 0 0 {name=l87 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 100 1490 0 0 {name=l88 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 80 1460 0 0 {name=l89 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 130 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1460 0 0 {name=RG7 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l90 sig_type=std_logic lab=g7}
C {devices/lab_pin.sym} 520 1490 0 0 {name=l91 sig_type=std_logic lab=vg1}
C {devices/lab_pin.sym} 500 1460 0 0 {name=l92 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 550 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1460 0 0 {name=RG8 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 940 1430 0 0 {name=l93 sig_type=std_logic lab=vg1}
C {devices/lab_pin.sym} 940 1490 0 0 {name=l94 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 920 1460 0 0 {name=l95 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 970 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1460 0 0 {name=RG9 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1360 1430 0 0 {name=l96 sig_type=std_logic lab=g9}
C {devices/lab_pin.sym} 1360 1490 0 0 {name=l97 sig_type=std_logic lab=g10}
C {devices/lab_pin.sym} 1340 1460 0 0 {name=l98 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 1390 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 1460 0 0 {name=RG10 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1780 1430 0 0 {name=l99 sig_type=std_logic lab=g10}
C {devices/lab_pin.sym} 1780 1490 0 0 {name=l100 sig_type=std_logic lab=g11}
C {devices/lab_pin.sym} 1760 1460 0 0 {name=l101 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 1810 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1460 0 0 {name=RG11 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2200 1430 0 0 {name=l102 sig_type=std_logic lab=g11}
C {devices/lab_pin.sym} 2200 1490 0 0 {name=l103 sig_type=std_logic lab=g12}
C {devices/lab_pin.sym} 2180 1460 0 0 {name=l104 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 2230 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1720 0 0 {name=RG12 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 1690 0 0 {name=l105 sig_type=std_logic lab=g12}
C {devices/lab_pin.sym} 100 1750 0 0 {name=l106 sig_type=std_logic lab=g13}
C {devices/lab_pin.sym} 80 1720 0 0 {name=l107 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 130 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1720 0 0 {name=RG13 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1690 0 0 {name=l108 sig_type=std_logic lab=g13}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l109 sig_type=std_logic lab=g14}
C {devices/lab_pin.sym} 500 1720 0 0 {name=l110 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 550 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1720 0 0 {name=RG14 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 940 1690 0 0 {name=l111 sig_type=std_logic lab=g14}
C {devices/lab_pin.sym} 940 1750 0 0 {name=l112 sig_type=std_logic lab=g15}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l113 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 970 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1720 0 0 {name=RG15 W=0.35 L=216 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1360 1690 0 0 {name=l114 sig_type=std_logic lab=g15}
C {devices/lab_pin.sym} 1360 1750 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 1720 0 0 {name=l116 sig_type=std_logic lab=vss}
T {200k unit, vg1 = vdd 8/16} 1390 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1720 0 0 {name=CG W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1690 0 0 {name=l117 sig_type=std_logic lab=vg1}
C {devices/lab_pin.sym} 1780 1750 0 0 {name=l118 sig_type=std_logic lab=vss}
T {20 pF, 10 kHz against the 800k divider, since vg1 noise reaches v1 with OTA1's noise gain} 1810 1760 0 0 0.2 0.2 {}
T {VBL DIVIDER} 0 1860 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 1980 0 0 {name=RB0 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 1950 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 2010 0 0 {name=l120 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 80 1980 0 0 {name=l121 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 130 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1980 0 0 {name=RB1 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l122 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 520 2010 0 0 {name=l123 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 500 1980 0 0 {name=l124 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 550 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1980 0 0 {name=RB2 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 940 1950 0 0 {name=l125 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 940 2010 0 0 {name=l126 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 920 1980 0 0 {name=l127 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 970 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1980 0 0 {name=RB3 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1360 1950 0 0 {name=l128 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1360 2010 0 0 {name=l129 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1340 1980 0 0 {name=l130 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 1390 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 1980 0 0 {name=RB4 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1780 1950 0 0 {name=l131 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1780 2010 0 0 {name=l132 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1760 1980 0 0 {name=l133 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 1810 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1980 0 0 {name=RB5 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2200 1950 0 0 {name=l134 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 2200 2010 0 0 {name=l135 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 2180 1980 0 0 {name=l136 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 2230 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 2240 0 0 {name=RB6 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 2210 0 0 {name=l137 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 100 2270 0 0 {name=l138 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 80 2240 0 0 {name=l139 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 130 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 2240 0 0 {name=RB7 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 2210 0 0 {name=l140 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l141 sig_type=std_logic lab=b8}
C {devices/lab_pin.sym} 500 2240 0 0 {name=l142 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 550 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 2240 0 0 {name=RB8 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 940 2210 0 0 {name=l143 sig_type=std_logic lab=b8}
C {devices/lab_pin.sym} 940 2270 0 0 {name=l144 sig_type=std_logic lab=b9}
C {devices/lab_pin.sym} 920 2240 0 0 {name=l145 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 970 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 2240 0 0 {name=RB9 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1360 2210 0 0 {name=l146 sig_type=std_logic lab=b9}
C {devices/lab_pin.sym} 1360 2270 0 0 {name=l147 sig_type=std_logic lab=b10}
C {devices/lab_pin.sym} 1340 2240 0 0 {name=l148 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 1390 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 2240 0 0 {name=RB10 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1780 2210 0 0 {name=l149 sig_type=std_logic lab=b10}
C {devices/lab_pin.sym} 1780 2270 0 0 {name=l150 sig_type=std_logic lab=b11}
C {devices/lab_pin.sym} 1760 2240 0 0 {name=l151 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 1810 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 2240 0 0 {name=RB11 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2200 2210 0 0 {name=l152 sig_type=std_logic lab=b11}
C {devices/lab_pin.sym} 2200 2270 0 0 {name=l153 sig_type=std_logic lab=b12}
C {devices/lab_pin.sym} 2180 2240 0 0 {name=l154 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 2230 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 2500 0 0 {name=RB12 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 2470 0 0 {name=l155 sig_type=std_logic lab=b12}
C {devices/lab_pin.sym} 100 2530 0 0 {name=l156 sig_type=std_logic lab=b13}
C {devices/lab_pin.sym} 80 2500 0 0 {name=l157 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 130 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 2500 0 0 {name=RB13 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 2470 0 0 {name=l158 sig_type=std_logic lab=b13}
C {devices/lab_pin.sym} 520 2530 0 0 {name=l159 sig_type=std_logic lab=b14}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l160 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 550 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 2500 0 0 {name=RB14 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 940 2470 0 0 {name=l161 sig_type=std_logic lab=b14}
C {devices/lab_pin.sym} 940 2530 0 0 {name=l162 sig_type=std_logic lab=b15}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l163 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 970 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 2500 0 0 {name=RB15 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1360 2470 0 0 {name=l164 sig_type=std_logic lab=b15}
C {devices/lab_pin.sym} 1360 2530 0 0 {name=l165 sig_type=std_logic lab=vblr}
C {devices/lab_pin.sym} 1340 2500 0 0 {name=l166 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 1390 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 2500 0 0 {name=RB16 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1780 2470 0 0 {name=l167 sig_type=std_logic lab=vblr}
C {devices/lab_pin.sym} 1780 2530 0 0 {name=l168 sig_type=std_logic lab=b17}
C {devices/lab_pin.sym} 1760 2500 0 0 {name=l169 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 1810 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 2500 0 0 {name=RB17 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2200 2470 0 0 {name=l170 sig_type=std_logic lab=b17}
C {devices/lab_pin.sym} 2200 2530 0 0 {name=l171 sig_type=std_logic lab=b18}
C {devices/lab_pin.sym} 2180 2500 0 0 {name=l172 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 2230 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 2760 0 0 {name=RB18 W=1 L=125 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 2730 0 0 {name=l173 sig_type=std_logic lab=b18}
C {devices/lab_pin.sym} 100 2790 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 2760 0 0 {name=l175 sig_type=std_logic lab=vss}
T {40k unit, vbl = vdd 3/19, move the tap to tune} 130 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2760 0 0 {name=CB W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2730 0 0 {name=l176 sig_type=std_logic lab=vblr}
C {devices/lab_pin.sym} 520 2790 0 0 {name=l177 sig_type=std_logic lab=vss}
T {10 pF, kT/C 20 uV} 550 2800 0 0 0.2 0.2 {}
T {VBL FOLLOWER} 0 2900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3020 0 0 {name=MPT L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 3050 0 1 {name=l178 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 80 3020 0 0 {name=l179 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 2990 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 3020 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {tail 10 uA, pair gm against the noise of its load} 160 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3020 0 0 {name=MPA L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 3050 0 1 {name=l182 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 500 3020 0 0 {name=l183 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 540 2990 0 1 {name=l184 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 540 3020 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {low W/L keeps the pair saturated at fs hot} 580 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 3020 0 0 {name=MPB L=8 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 3050 0 1 {name=l186 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 920 3020 0 0 {name=l187 sig_type=std_logic lab=vblr}
C {devices/lab_pin.sym} 960 2990 0 1 {name=l188 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 960 3020 0 1 {name=l189 sig_type=std_logic lab=vdd}
T {area for offset} 1000 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3020 0 0 {name=MNA L=16 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2990 0 1 {name=l190 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1340 3020 0 0 {name=l191 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1380 3050 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 3020 0 1 {name=l193 sig_type=std_logic lab=vss}
T {mirror load, 512 um2 for 1/f at the density of 16/8} 1420 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 3020 0 0 {name=MNB L=16 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2990 0 1 {name=l194 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1760 3020 0 0 {name=l195 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1800 3050 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 3020 0 1 {name=l197 sig_type=std_logic lab=vss}
T {mirror load, 512 um2 for 1/f at the density of 16/8} 1840 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3020 0 0 {name=MNO L=16 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2990 0 1 {name=l198 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 2180 3020 0 0 {name=l199 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2220 3050 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 3020 0 1 {name=l201 sig_type=std_logic lab=vss}
T {density of MNA, sinks 10 uA} 2260 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3280 0 0 {name=MPO L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 3310 0 1 {name=l202 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 80 3280 0 0 {name=l203 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 3250 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 3280 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {5 uA pull-up} 160 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3280 0 0 {name=CCB W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 3250 0 0 {name=l206 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 520 3310 0 0 {name=l207 sig_type=std_logic lab=vbl}
T {Miller} 550 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 3280 0 0 {name=RZB W=1 L=60 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 940 3250 0 0 {name=l208 sig_type=std_logic lab=zb}
C {devices/lab_pin.sym} 940 3310 0 0 {name=l209 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 920 3280 0 0 {name=l210 sig_type=std_logic lab=vss}
T {moves the Miller zero into the left half plane} 970 3320 0 0 0.2 0.2 {}
