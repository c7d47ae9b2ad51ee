.subckt pzstage pz v1 vg1 ptrim2 ptrim1 ptrim0 ib vdd vss
xloop pz pz v1 vg1 ptrim2 ptrim1 ptrim0 ib vdd vss pzloop
.ends pzstage

* The stage with the OTA's inverting input on its own port (sense), so a bench can open the loop there.
.subckt pzloop pz sense v1 vg1 ptrim2 ptrim1 ptrim0 ib vdd vss

* OTA1
XOTA vg1 sense v1 ib vdd vss ota

* C1, 133 units of 50 fF
* 6.65 pF puts 40 x 100 fC at 0.6 V on v1. The unit is the CSA's Cf and Cpz unit, and the kit's edge term moves
* Ctest's smaller units with it within 0.15% across the cap corners. One line per unit, XC1_0 to XC1_132 in order.
* Bottom plates face v1.
XC1_0 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_1 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_2 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_3 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_4 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_5 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_6 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_7 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_8 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_9 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_10 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_11 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_12 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_13 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_14 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_15 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_16 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_17 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_18 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_19 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_20 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_21 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_22 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_23 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_24 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_25 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_26 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_27 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_28 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_29 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_30 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_31 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_32 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_33 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_34 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_35 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_36 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_37 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_38 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_39 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_40 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_41 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_42 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_43 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_44 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_45 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_46 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_47 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_48 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_49 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_50 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_51 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_52 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_53 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_54 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_55 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_56 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_57 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_58 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_59 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_60 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_61 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_62 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_63 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_64 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_65 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_66 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_67 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_68 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_69 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_70 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_71 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_72 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_73 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_74 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_75 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_76 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_77 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_78 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_79 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_80 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_81 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_82 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_83 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_84 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_85 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_86 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_87 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_88 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_89 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_90 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_91 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_92 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_93 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_94 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_95 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_96 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_97 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_98 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_99 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_100 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_101 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_102 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_103 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_104 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_105 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_106 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_107 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_108 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_109 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_110 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_111 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_112 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_113 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_114 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_115 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_116 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_117 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_118 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_119 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_120 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_121 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_122 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_123 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_124 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_125 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_126 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_127 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_128 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_129 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_130 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_131 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XC1_132 pz v1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1

* R1, 103.3 k at code 3
* The real pole sits near 690 ns, slower than the pair, because R1's noise current falls as R1 grows.
XR1BASE v1 r1_0 vss sky130_fd_pr__res_high_po W=1.41 L=286.13 mult=1 m=1  $ 0.64 of 103.32 k
XR1P0 r1_0 r1_1 vss sky130_fd_pr__res_high_po W=1.41 L=52.89 mult=1 m=1  $ 0.12 of unit
XSR1P0 r1_0 r1_1 ptrim0 vdd vss trimswb
XR1P1 r1_1 r1_2 vss sky130_fd_pr__res_high_po W=1.41 L=106.71 mult=1 m=1  $ 0.24 of unit
XSR1P1 r1_1 r1_2 ptrim1 vdd vss trimswb
XR1P2 r1_2 pz vss sky130_fd_pr__res_high_po W=1.41 L=214.36 mult=1 m=1  $ 0.48 of unit
XSR1P2 r1_2 pz ptrim2 vdd vss trimswb
* NODESETS
.include nodesets/pzloop.spice

.ends pzloop
