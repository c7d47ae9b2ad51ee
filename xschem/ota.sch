v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M0 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, ib 5 uA in OTA2, 7.5 uA in OTA1 for its pair noise} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5 L=1 W=40 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l6 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail 10x M0, 50 uA in OTA2} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=M1 L=1 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 1 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 180 150 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 180 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion, gm 0.7 mS at 25 uA, lvt keeps M5 saturated at 0.855 V} 260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 150 0 0 {name=M2 L=1 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 120 0 1 {name=l13 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 430 150 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 470 180 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 470 150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matched to M1} 510 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M3 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l17 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {lvt at 25 uA, L 2 for 1/f, W/L 16 for the headroom of M6} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=M4 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 30 0 1 {name=l21 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 430 0 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {matched to M3} 510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 0 0 0 {name=M6 L=2 W=19.2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 30 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 730 0 0 0 {name=l26 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {0.6x M4, 15 uA in OTA2, no systematic offset, Vov 0.35 V at the 100 fC peak} 810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=M7 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 730 300 0 0 {name=l30 sig_type=std_logic lab=sinkg}
C {devices/lab_pin.sym} 770 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {sink 3x M0, 15 uA in OTA2, class AB through CAC} 810 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 150 0 0 {name=R1 W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 120 0 0 {name=l33 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 600 180 0 0 {name=l34 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 580 150 0 0 {name=l35 sig_type=std_logic lab=vss}
T {2.5 k, zero in the left half plane, and gm1 R1 below 1 so the loop has no gain floor near 0 dB} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l36 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 530 0 0 {name=l37 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=vss}
T {200 k, filters the noise of M0 above 400 kHz} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C2 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l39 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 300 530 0 0 {name=l40 sig_type=std_logic lab=vss}
T {2 pF bias filter} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C1 model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l41 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 600 330 0 0 {name=l42 sig_type=std_logic lab=out}
T {Miller 4 pF, 12 V/us, holds the OTA1 loop's slow roll-off above 10 MHz under 0 dB} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RS W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l43 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 900 530 0 0 {name=l44 sig_type=std_logic lab=sinkg}
C {devices/lab_pin.sym} 880 500 0 0 {name=l45 sig_type=std_logic lab=vss}
T {560 k, sink bias below 90 kHz with CAC} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CAC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l46 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l47 sig_type=std_logic lab=sinkg}
T {3.2 pF, M7 follows first on fast edges, so OTA1 sinks the C1 and Ra current of 100 fC} 1260 480 0 0 0.2 0.2 {}
