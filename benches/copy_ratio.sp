* topcsa copy_ratio: PZ copies' current over N against Mf's current, at rest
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

* PZ NODE AT THE REST LEVEL OF vg1
vpz pz 0 {vdd/2}

* TEST PINS
vvtp vtpsrc 0 {vdd}
rvtp vtpsrc vtp 50
ven ensrc 0 0
ren ensrc tp_en 1k

xcsa in in pz vo vtp tp_en ib vdd vss csa

.control
op
let i_mf = abs(@m.xcsa.xmf.msky130_fd_pr__pfet_01v8[id])
let i_copies = i(vpz)
let copy_ratio = i_copies / 40 / i_mf
let mf_na = i_mf * 1e9
print copy_ratio mf_na
.endc
.end
