.subckt biquad v1 v2 vg1 ptrim2 ptrim1 ptrim0 gtrim2 gtrim1 gtrim0 ib vdd vss
xloop v1 v2 sum sum vg1 ptrim2 ptrim1 ptrim0 gtrim2 gtrim1 gtrim0 ib vdd vss bqloop
.ends biquad

* The biquad with the OTA's inverting input on its own port (sense), so a bench can open the loop there.
.subckt bqloop v1 v2 sum sense vg1 ptrim2 ptrim1 ptrim0 gtrim2 gtrim1 gtrim0 ib vdd vss

* OTA2
XOTA vg1 sense v2 ib vdd vss ota

* RESISTORS
* With C2 and C3 below, this split of Rb and Rc gives close to the least resistor noise at v1 for the pair
* and the gain Rb / Ra = 1.4, with Ra near 12 k, the load that OTA1 can sink at 100 fC.

* Ra, input
XRABASE v1 ra_0 vss sky130_fd_pr__res_high_po W=1.41 L=31.09 mult=1 m=1  $ 0.64 of 11.53 k
XRAP0 ra_0 ra_1 vss sky130_fd_pr__res_high_po W=1.41 L=5.07 mult=1 m=1  $ 0.12 of unit
XSRAP0 ra_0 ra_1 ptrim0 vdd vss trimswb
XRAP1 ra_1 ra_2 vss sky130_fd_pr__res_high_po W=1.41 L=11.07 mult=1 m=1  $ 0.24 of unit
XSRAP1 ra_1 ra_2 ptrim1 vdd vss trimswb
XRAP2 ra_2 ra_3 vss sky130_fd_pr__res_high_po W=1.41 L=23.08 mult=1 m=1  $ 0.48 of unit
XSRAP2 ra_2 ra_3 ptrim2 vdd vss trimswb
* gain segments, 287 ohm LSB, about 2.4% of Ra a step, twice as wide for their low value
XRAG0 ra_3 ra_4 vss sky130_fd_pr__res_high_po W=2.85 L=1.64 mult=1 m=1  $ 1 LSB
XSRAG0 ra_3 ra_4 gtrim0 vdd vss trimsw
XRAG1 ra_4 ra_5 vss sky130_fd_pr__res_high_po W=2.85 L=4.16 mult=1 m=1  $ 2 LSB
XSRAG1 ra_4 ra_5 gtrim1 vdd vss trimsw
XRAG2 ra_5 x vss sky130_fd_pr__res_high_po W=2.85 L=9.20 mult=1 m=1  $ 4 LSB
XSRAG2 ra_5 x gtrim2 vdd vss trimsw

* Rb, feedback to v2
XRBBASE v2 rb_0 vss sky130_fd_pr__res_high_po W=1.41 L=48.61 mult=1 m=1  $ 0.64 of 17.83 k
XRBP0 rb_0 rb_1 vss sky130_fd_pr__res_high_po W=1.41 L=8.35 mult=1 m=1  $ 0.12 of unit
XSRBP0 rb_0 rb_1 ptrim0 vdd vss trimswb
XRBP1 rb_1 rb_2 vss sky130_fd_pr__res_high_po W=1.41 L=17.64 mult=1 m=1  $ 0.24 of unit
XSRBP1 rb_1 rb_2 ptrim1 vdd vss trimswb
XRBP2 rb_2 x vss sky130_fd_pr__res_high_po W=1.41 L=36.21 mult=1 m=1  $ 0.48 of unit
XSRBP2 rb_2 x ptrim2 vdd vss trimswb

* Rc, to the summing node
XRCBASE sum rc_0 vss sky130_fd_pr__res_high_po W=1.41 L=13.47 mult=1 m=1  $ 0.64 of 5.18 k
XRCP0 rc_0 rc_1 vss sky130_fd_pr__res_high_po W=1.41 L=1.76 mult=1 m=1  $ 0.12 of unit
XSRCP0 rc_0 rc_1 ptrim0 vdd vss trimswb
XRCP1 rc_1 rc_2 vss sky130_fd_pr__res_high_po W=1.41 L=4.47 mult=1 m=1  $ 0.24 of unit
XSRCP1 rc_1 rc_2 ptrim1 vdd vss trimswb
XRCP2 rc_2 x vss sky130_fd_pr__res_high_po W=1.41 L=9.87 mult=1 m=1  $ 0.48 of unit
XSRCP2 rc_2 x ptrim2 vdd vss trimswb

* CAPACITORS
* The pair sits near 5.8 Mrad/s with Q = 0.56 at code 3. It is faster than the real pole, and the output
* pole of the buffer follows it.

* C2, 38 units from x to vss
* C2 / C3 = 3.17 sits above the least ratio 4 Q^2 (1 + G) = 3.06 that the pair allows.
XC2_0 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_1 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_2 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_3 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_4 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_5 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_6 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_7 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_8 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_9 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_10 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_11 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_12 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_13 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_14 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_15 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_16 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_17 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_18 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_19 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_20 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_21 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_22 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_23 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_24 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_25 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_26 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_27 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_28 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_29 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_30 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_31 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_32 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_33 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_34 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_35 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_36 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC2_37 x vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1

* C3, 12 units from v2 to the summing node
XC3_0 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_1 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_2 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_3 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_4 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_5 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_6 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_7 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_8 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_9 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_10 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC3_11 sum v2 sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1

* C4, 8 units from v2 to vss
* They hold OTA2's output impedance down above its loop bandwidth.
XC4_0 v2 vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC4_1 v2 vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC4_2 v2 vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC4_3 v2 vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC4_4 v2 vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC4_5 v2 vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC4_6 v2 vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
XC4_7 v2 vss sky130_fd_pr__cap_mim_m3_1 W=20.26 L=20.26 MF=1 m=1
* NODESETS
.include nodesets/bqloop.spice

.ends bqloop
