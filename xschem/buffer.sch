v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=v2}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=vg1}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=vbl}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -300 -190 0 0 {name=p8 lab=n2}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=n2g}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=n1}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=n1g}
T {Each amplifier's inverting input gate (n2g, n1g) is a port beside its feedback node (n2, n1).} -300 -70 0 0 0.2 0.2 {}
T {The level above joins each pair, and a loop bench opens the loop between them.} -300 -50 0 0 0.2 0.2 {}
T {BIAS} 0 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MB0 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 80 160 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 190 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 160 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib diode, 5 uA} 160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 160 0 0 {name=RNB W=0.35 L=300 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 520 190 0 0 {name=l6 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 500 160 0 0 {name=l7 sig_type=std_logic lab=vss}
T {292k, bias noise filter near 170 kHz} 550 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 160 0 0 {name=CNB W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 940 130 0 0 {name=l8 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 940 190 0 0 {name=l9 sig_type=std_logic lab=vss}
T {bias noise filter} 970 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 160 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1340 160 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1380 190 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 160 0 1 {name=l13 sig_type=std_logic lab=vss}
T {5 uA into vbp} 1420 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 160 0 0 {name=MBP1 L=4 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l14 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 1760 160 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {vbp reference, 5 uA} 1840 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 160 0 0 {name=MBP1C L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 190 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l19 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l20 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {wide-swing cascode} 2260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=MB2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 390 0 1 {name=l22 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 80 420 0 0 {name=l23 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 120 450 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 420 0 1 {name=l25 sig_type=std_logic lab=vss}
T {2.5 uA into vbpc} 160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 420 0 0 {name=MBPC L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l26 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 500 420 0 0 {name=l27 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 540 390 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 420 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {low W/L keeps M5 out of triode at ff} 580 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 420 0 0 {name=MBP3 L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 450 0 1 {name=l30 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 920 420 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 960 390 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 420 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {2.5 uA into vbnc} 1000 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 420 0 0 {name=MBNC L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 390 0 1 {name=l34 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l35 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1380 450 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l37 sig_type=std_logic lab=vss}
T {low W/L sets cascode margin} 1420 460 0 0 0.2 0.2 {}
T {CLASS-AB BIAS} 0 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 680 0 0 {name=MPD L=1 W=18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 710 0 1 {name=l38 sig_type=std_logic lab=xab}
C {devices/lab_pin.sym} 80 680 0 0 {name=l39 sig_type=std_logic lab=xab}
C {devices/lab_pin.sym} 120 650 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 680 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {sets the quiescent current of MP} 160 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 680 0 0 {name=MABPD L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 710 0 1 {name=l42 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 500 680 0 0 {name=l43 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 540 650 0 1 {name=l44 sig_type=std_logic lab=xab}
C {devices/lab_pin.sym} 540 680 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {MABP replica} 580 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 680 0 0 {name=CABP W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 940 650 0 0 {name=l46 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 940 710 0 0 {name=l47 sig_type=std_logic lab=vss}
T {filters the class-AB bias noise} 970 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 680 0 0 {name=CABN W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 650 0 0 {name=l48 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 1360 710 0 0 {name=l49 sig_type=std_logic lab=vss}
T {filters the class-AB bias noise} 1390 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 680 0 0 {name=MB4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 650 0 1 {name=l50 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 1760 680 0 0 {name=l51 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1800 710 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 680 0 1 {name=l53 sig_type=std_logic lab=vss}
T {5 uA} 1840 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 680 0 0 {name=MBP5 L=4 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 710 0 1 {name=l54 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 2180 680 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 680 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {5 uA} 2260 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 940 0 0 {name=MABND L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 910 0 1 {name=l58 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 80 940 0 0 {name=l59 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 120 970 0 1 {name=l60 sig_type=std_logic lab=yab}
C {devices/lab_pin.sym} 120 940 0 1 {name=l61 sig_type=std_logic lab=vss}
T {MABN replica} 160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 940 0 0 {name=MND L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 910 0 1 {name=l62 sig_type=std_logic lab=yab}
C {devices/lab_pin.sym} 500 940 0 0 {name=l63 sig_type=std_logic lab=yab}
C {devices/lab_pin.sym} 540 970 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 940 0 1 {name=l65 sig_type=std_logic lab=vss}
T {sets the quiescent current of MN} 580 980 0 0 0.2 0.2 {}
T {OUTPUT AMPLIFIER} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=M1 L=2 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l66 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l67 sig_type=std_logic lab=n2g}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l68 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l69 sig_type=std_logic lab=vss}
T {15 uA, 480 um2 for 1/f, since out has no high pass after it} 160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=M2 L=2 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l70 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l71 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l72 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l73 sig_type=std_logic lab=vss}
T {15 uA, 480 um2 for 1/f, since out has no high pass after it} 580 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1200 0 0 {name=M3 L=2 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1170 0 1 {name=l74 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l75 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 1200 0 1 {name=l77 sig_type=std_logic lab=vss}
T {tail 30 uA} 1000 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1200 0 0 {name=M4 L=4 W=120 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l78 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l79 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {25 uA, long L for low gm} 1420 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1200 0 0 {name=M5 L=4 W=120 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l82 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l83 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1200 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {25 uA, long L for low gm} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1200 0 0 {name=M6 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l86 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l87 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l88 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {folding cascode} 2260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1460 0 0 {name=M7 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1490 0 1 {name=l90 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 80 1460 0 0 {name=l91 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l92 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 120 1460 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {folding cascode} 160 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1460 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l94 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 500 1460 0 0 {name=l95 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 540 1490 0 1 {name=l96 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 540 1460 0 1 {name=l97 sig_type=std_logic lab=vss}
T {mirror cascode} 580 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1460 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1430 0 1 {name=l98 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 920 1460 0 0 {name=l99 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 960 1490 0 1 {name=l100 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 960 1460 0 1 {name=l101 sig_type=std_logic lab=vss}
T {mirror cascode} 1000 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1460 0 0 {name=M10 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1430 0 1 {name=l102 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1340 1460 0 0 {name=l103 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1380 1490 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1460 0 1 {name=l105 sig_type=std_logic lab=vss}
T {10 uA, long L for low gm, slew 4 V/us into CCP} 1420 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1460 0 0 {name=M11 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1430 0 1 {name=l106 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1760 1460 0 0 {name=l107 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1800 1490 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 1460 0 1 {name=l109 sig_type=std_logic lab=vss}
T {10 uA, long L for low gm, slew 4 V/us into CCP} 1840 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1460 0 0 {name=MABP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1490 0 1 {name=l110 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2180 1460 0 0 {name=l111 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 2220 1430 0 1 {name=l112 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2220 1460 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {class-AB control} 2260 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1720 0 0 {name=MABN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1690 0 1 {name=l114 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 80 1720 0 0 {name=l115 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 120 1750 0 1 {name=l116 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 120 1720 0 1 {name=l117 sig_type=std_logic lab=vss}
T {class-AB control} 160 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1720 0 0 {name=MP L=1 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1750 0 1 {name=l118 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 1720 0 0 {name=l119 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 540 1690 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1720 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {output source, 2x MPD, 10 uA at rest, wide to charge CO at 1.3 V on 1.71 V} 580 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1720 0 0 {name=MN L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1690 0 1 {name=l122 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l123 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 960 1750 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 1720 0 1 {name=l125 sig_type=std_logic lab=vss}
T {output sink, 2x MND, 10 uA at rest} 1000 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1720 0 0 {name=CCP W=34.3 L=34.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1690 0 0 {name=l126 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1360 1750 0 0 {name=l127 sig_type=std_logic lab=out}
T {Miller 2.35 pF, out drives the output pole's RO into CO} 1390 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1720 0 0 {name=CCN W=34.3 L=34.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1690 0 0 {name=l128 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1780 1750 0 0 {name=l129 sig_type=std_logic lab=out}
T {Miller 2.35 pF, out drives the output pole's RO into CO} 1810 1760 0 0 0.2 0.2 {}
T {GAIN NETWORK} 0 1860 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 1980 0 0 {name=RG0 W=1 L=20.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 1950 0 0 {name=l130 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 100 2010 0 0 {name=l131 sig_type=std_logic lab=ng1}
C {devices/lab_pin.sym} 80 1980 0 0 {name=l132 sig_type=std_logic lab=vss}
T {6.6k unit, gain 1 + 3/2 = 2.5} 130 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1980 0 0 {name=RG1 W=1 L=20.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l133 sig_type=std_logic lab=ng1}
C {devices/lab_pin.sym} 520 2010 0 0 {name=l134 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 500 1980 0 0 {name=l135 sig_type=std_logic lab=vss}
T {6.6k unit, gain 1 + 3/2 = 2.5} 550 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1980 0 0 {name=RF0 W=1 L=20.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1360 1950 0 0 {name=l139 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1360 2010 0 0 {name=l140 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 1340 1980 0 0 {name=l141 sig_type=std_logic lab=vss}
T {6.6k unit, gain 1 + 3/2 = 2.5} 1390 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 1980 0 0 {name=RF1 W=1 L=20.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1780 1950 0 0 {name=l142 sig_type=std_logic lab=nf1}
C {devices/lab_pin.sym} 1780 2010 0 0 {name=l143 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 1760 1980 0 0 {name=l144 sig_type=std_logic lab=vss}
T {6.6k unit, gain 1 + 3/2 = 2.5} 1810 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1980 0 0 {name=RF2 W=1 L=20.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2200 1950 0 0 {name=l145 sig_type=std_logic lab=nf2}
C {devices/lab_pin.sym} 2200 2010 0 0 {name=l146 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2180 1980 0 0 {name=l147 sig_type=std_logic lab=vss}
T {6.6k unit, gain 1 + 3/2 = 2.5} 2230 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 2240 0 0 {name=CF W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2210 0 0 {name=l160 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1780 2270 0 0 {name=l161 sig_type=std_logic lab=out}
T {loop phase lead near 7 MHz} 1810 2280 0 0 0.2 0.2 {}
T {REFERENCE AMPLIFIER} 0 2380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2500 0 0 {name=M21 L=4 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2470 0 1 {name=l162 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 80 2500 0 0 {name=l163 sig_type=std_logic lab=n1g}
C {devices/lab_pin.sym} 120 2530 0 1 {name=l164 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 120 2500 0 1 {name=l165 sig_type=std_logic lab=vss}
T {15 uA, 640 um2 for 1/f} 160 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2500 0 0 {name=M22 L=4 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2470 0 1 {name=l166 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 500 2500 0 0 {name=l167 sig_type=std_logic lab=vg1}
C {devices/lab_pin.sym} 540 2530 0 1 {name=l168 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 540 2500 0 1 {name=l169 sig_type=std_logic lab=vss}
T {15 uA, 640 um2 for 1/f} 580 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2500 0 0 {name=M23 L=2 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2470 0 1 {name=l170 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l171 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 960 2530 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 2500 0 1 {name=l173 sig_type=std_logic lab=vss}
T {tail 30 uA} 1000 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2500 0 0 {name=M24 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 2530 0 1 {name=l174 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1340 2500 0 0 {name=l175 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1380 2470 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 2500 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {mirror load, density of M26 for low offset} 1420 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 2500 0 0 {name=M25 L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 2530 0 1 {name=l178 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1760 2500 0 0 {name=l179 sig_type=std_logic lab=o1d}
C {devices/lab_pin.sym} 1800 2470 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 2500 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {mirror load, density of M26 for low offset} 1840 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2500 0 0 {name=M26 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 2530 0 1 {name=l182 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2180 2500 0 0 {name=l183 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2220 2470 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2500 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {sources 46 uA into RG and M27} 2260 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2760 0 0 {name=M27 L=2 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l186 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 80 2760 0 0 {name=l187 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 120 2790 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 2760 0 1 {name=l189 sig_type=std_logic lab=vss}
T {15 uA sink, takes the RG current at the 100 fC peak} 160 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2760 0 0 {name=CC1 W=60 L=60 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 2730 0 0 {name=l190 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 520 2790 0 0 {name=l191 sig_type=std_logic lab=y}
T {Miller 7.2 pF, crossing under the second pole at ss -40 C} 550 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 2760 0 0 {name=RZ1 W=1 L=20 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 940 2730 0 0 {name=l192 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 940 2790 0 0 {name=l193 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 920 2760 0 0 {name=l194 sig_type=std_logic lab=vss}
T {6.5 k, LHP zero, 10 dB of gain margin at every corner} 970 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 2760 0 0 {name=RH0 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1360 2730 0 0 {name=l195 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1360 2790 0 0 {name=l196 sig_type=std_logic lab=nh1}
C {devices/lab_pin.sym} 1340 2760 0 0 {name=l197 sig_type=std_logic lab=vss}
T {20k unit, y = vg1 + 2/3 (vg1 - vbl)} 1390 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 2760 0 0 {name=RH1 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1780 2730 0 0 {name=l198 sig_type=std_logic lab=nh1}
C {devices/lab_pin.sym} 1780 2790 0 0 {name=l199 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 1760 2760 0 0 {name=l200 sig_type=std_logic lab=vss}
T {20k unit, y = vg1 + 2/3 (vg1 - vbl)} 1810 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 2760 0 0 {name=RH2 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2200 2730 0 0 {name=l201 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 2200 2790 0 0 {name=l202 sig_type=std_logic lab=nh3}
C {devices/lab_pin.sym} 2180 2760 0 0 {name=l203 sig_type=std_logic lab=vss}
T {20k unit, y = vg1 + 2/3 (vg1 - vbl)} 2230 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2620 2760 0 0 {name=RH3 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2620 2730 0 0 {name=l301 sig_type=std_logic lab=nh3}
C {devices/lab_pin.sym} 2620 2790 0 0 {name=l302 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2600 2760 0 0 {name=l303 sig_type=std_logic lab=vss}
T {20k unit, y = vg1 + 2/3 (vg1 - vbl)} 2650 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 3020 0 0 {name=RL0 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 100 2990 0 0 {name=l204 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 100 3050 0 0 {name=l205 sig_type=std_logic lab=nl1}
C {devices/lab_pin.sym} 80 3020 0 0 {name=l206 sig_type=std_logic lab=vss}
T {20k unit} 130 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 3020 0 0 {name=RL1 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 2990 0 0 {name=l207 sig_type=std_logic lab=nl1}
C {devices/lab_pin.sym} 520 3050 0 0 {name=l208 sig_type=std_logic lab=nl2}
C {devices/lab_pin.sym} 500 3020 0 0 {name=l209 sig_type=std_logic lab=vss}
T {20k unit} 550 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 3020 0 0 {name=RL2 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 940 2990 0 0 {name=l210 sig_type=std_logic lab=nl2}
C {devices/lab_pin.sym} 940 3050 0 0 {name=l211 sig_type=std_logic lab=nl3}
C {devices/lab_pin.sym} 920 3020 0 0 {name=l212 sig_type=std_logic lab=vss}
T {20k unit} 970 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 3020 0 0 {name=RL3 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1360 2990 0 0 {name=l213 sig_type=std_logic lab=nl3}
C {devices/lab_pin.sym} 1360 3050 0 0 {name=l214 sig_type=std_logic lab=nl4}
C {devices/lab_pin.sym} 1340 3020 0 0 {name=l215 sig_type=std_logic lab=vss}
T {20k unit} 1390 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 3020 0 0 {name=RL4 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1780 2990 0 0 {name=l216 sig_type=std_logic lab=nl4}
C {devices/lab_pin.sym} 1780 3050 0 0 {name=l217 sig_type=std_logic lab=nl5}
C {devices/lab_pin.sym} 1760 3020 0 0 {name=l218 sig_type=std_logic lab=vss}
T {20k unit} 1810 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 3020 0 0 {name=RL5 W=1 L=61.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2200 2990 0 0 {name=l219 sig_type=std_logic lab=nl5}
C {devices/lab_pin.sym} 2200 3050 0 0 {name=l220 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 2180 3020 0 0 {name=l221 sig_type=std_logic lab=vss}
T {20k unit} 2230 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3280 0 0 {name=C2 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 3250 0 0 {name=l225 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 3310 0 0 {name=l226 sig_type=std_logic lab=y}
T {20 pF, with C2B filters the noise of y and RH near 50 kHz} 550 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 3280 0 0 {name=C2B W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 940 3250 0 0 {name=l313 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 940 3310 0 0 {name=l314 sig_type=std_logic lab=y}
T {20 pF, with C2 filters the noise of y and RH near 50 kHz} 970 3320 0 0 0.2 0.2 {}
