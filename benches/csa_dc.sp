* CSA operating point
.param vdd=1.8
.include build/xschem/csa.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
ib vbias ib 10u
rib vbias ib 10Meg

* DETECTOR AND WIRE LOADS
cdet in 0 5p
ileak in 0 1n
cwin in 0 200f

* PZ NODE, TEST PINS
vpz pz 0 0.9
vvtp vtpsrc 0 {vdd}
rvtp vtpsrc vtp 50
ven ensrc 0 0
ren ensrc tp_en 1k

xcsa in in pz vo vtp tp_en ib vdd vss csa

.control
op
let in = v(in)
let vgf = v(xcsa.vgf)
let s = v(xcsa.s)
let vo = v(vo)
let fold = v(xcsa.fold)
let s_minus_in = s - in
let idd_ua = -i(vdd) * 1e6
let ipz_na = i(vpz) * 1e9
let vbn1 = v(xcsa.vbn1)
let vbn2 = v(xcsa.vbn2)
let vbp1 = v(xcsa.vbp1)
let vbp2 = v(xcsa.vbp2)
let vib = v(ib)
let id_m1_ua = abs(@m.xcsa.xm1.msky130_fd_pr__pfet_01v8[id]) * 1e6
let id_mnc_ua = abs(@m.xcsa.xmnc.msky130_fd_pr__nfet_01v8[id]) * 1e6
let id_mpr_ua = abs(@m.xcsa.xmpr.msky130_fd_pr__pfet_01v8[id]) * 1e6
print in vgf s vo fold s_minus_in idd_ua ipz_na vbn1 vbn2 vbp1 vbp2 vib id_m1_ua id_mnc_ua id_mpr_ua

* SATURATION MARGIN, |Vds| - Vdsat
let sat_m1 = abs(@m.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mn1 = abs(@m.xcsa.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcsa.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_mnc = abs(@m.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
let sat_mpc = abs(@m.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mp3 = abs(@m.xcsa.xmp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xmp3.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mpf = abs(@m.xcsa.xmpf.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xmpf.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mfol = abs(@m.xcsa.xmfol.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcsa.xmfol.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_mf = abs(@m.xcsa.xmf.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xmf.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mpr = abs(@m.xcsa.xmpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcsa.xmpr.msky130_fd_pr__pfet_01v8[vdsat])
print sat_m1 sat_mn1 sat_mnc sat_mpc sat_mp3 sat_mpf sat_mfol sat_mf sat_mpr
.endc
.end
