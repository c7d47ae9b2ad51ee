v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=bit}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=bit_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {bit inverter, static, minimum size} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=bit_b}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {bit inverter} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=M3 L=0.42 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 150 0 0 {name=l10 sig_type=std_logic lab=bit_b}
C {devices/lab_pin.sym} 320 180 0 1 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {closed while bit is low, about 60 ohm at 0.9 V against the 0.58k Rc LSB} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M4 L=0.35 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt pair, both on at mid-rail} 360 -20 0 0 0.2 0.2 {}
