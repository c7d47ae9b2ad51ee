* topcsa channel fixture: supplies, bench current, detector, test pulse, pins and load

.param vdd=1.8 vstart=1 cdet=5p ileak=1n ptrim=3 gtrim=3
.param qdet=0 tdet=20u qtp=0 ttp=20u ctest=100f tpen0=1 ten=1 tpw=1 vtprate=1e3

* SUPPLIES
* vstart = 0 ramps the supply up from zero in 10 us.
vvdd vdd 0 pwl(0 {vdd*vstart} 10u {vdd})
vvss vss 0 0

* BENCH CURRENT
ibench vdd ibias 10u
rbench vdd ibias 10meg

* DETECTOR
* Leakage and signal both leave the pin, as electrons collected at the anode do.
* Charges qdet and qtp are in fC.
cdet in vss {cdet}
ileak in vss {ileak}
idet in vss pulse(0 {qdet*1e-15/2n} {tdet} 1n 1n 1n 1)
* Start marker of the charge, for the measurements
vmark mark 0 pulse(0 1 {tdet} 1n 1n 1n 1)

* PAD
* The chip's input pad clamps in to vss. Without it the leakage, which flows while the supply is off,
* drives the node hundreds of volts negative in the operating point.
xdpad vss in sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20

* TEST PULSE
* vtp rests at vdd and falls by qtp/ctest through 50 ohm with a 10 ns edge. It returns tpw later at vtprate (V/s),
* slowly because a rising plate injects positive charge that only the leakage can remove.
vtps vtps 0 pulse({vdd} {vdd-qtp*1e-15/ctest} {ttp} 10n {max(qtp*1e-15/ctest/vtprate, 10n)} {tpw} {2*tpw+1})
rtp vtps vtp 50
vtpen tpens 0 pulse({tpen0*vdd} {vdd} {ten} 10n 10n 1 2)
rtpen tpens tp_en 1k

* TRIM PINS
vpt2 pt2 0 {vdd*floor(ptrim/4)}
vpt1 pt1 0 {vdd*(floor(ptrim/2)-2*floor(ptrim/4))}
vpt0 pt0 0 {vdd*(ptrim-2*floor(ptrim/2))}
vgt2 gt2 0 {vdd*floor(gtrim/4)}
vgt1 gt1 0 {vdd*(floor(gtrim/2)-2*floor(gtrim/4))}
vgt0 gt0 0 {vdd*(gtrim-2*floor(gtrim/2))}
rpt2 pt2 ptrim2 1k
rpt1 pt1 ptrim1 1k
rpt0 pt0 ptrim0 1k
rgt2 gt2 gtrim2 1k
rgt1 gt1 gtrim1 1k
rgt0 gt0 gtrim0 1k

* SAMPLING LOAD
cload out vss 2p
