* CSA charge response, detector and test pulse
.param vdd=1.8
.param qdet=0 vstep=0 enable=0
.include build/xschem/csa.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
ib vbias ib 10u
rib vbias ib 10Meg

* DETECTOR AND WIRE LOADS
cdet in 0 5p
ileak in 0 1n
idet in 0 dc 0 pulse(0 {qdet / 6n} 5u 1n 1n 5n 1)
cwin in 0 200f

* PZ NODE HELD AT 0.9 V, ITS CURRENT INTEGRATED
vpz pz 0 0.9

* TEST PINS
vvtp vtpsrc 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.01u {vdd - vstep})
rvtp vtpsrc vtp 50
ven ensrc 0 dc 0 pwl(0 0 1u 0 1.01u {enable * vdd})
ren ensrc tp_en 1k

xcsa in in pz vo vtp tp_en ib vdd vss csa

.control
save vo i(vpz) i(vdd)
let npz = 40

* CASES: detector 50 and 100 fC, test pulse 0.5 and 1.0 V
* Charges into pz are printed divided by N, to compare with Q directly.
set names = ( det50 det100 tp50 tp100 )
foreach index 1 2 3 4
  set case = $names[$index]
  if $index = 1
    alterparam qdet = 50f
  end
  if $index = 2
    alterparam qdet = 100f
  end
  if $index = 3
    alterparam qdet = 0
    alterparam enable = 1
    alterparam vstep = 0.5
  end
  if $index = 4
    alterparam vstep = 1.0
  end
  reset
  tran 2n 40u 0 10n
  meas tran vo_rest avg v(vo) from=0.5u to=0.9u
  meas tran ipz_rest avg i(vpz) from=4u to=5u
  meas tran vo_peak max v(vo) from=5u to=10u
  meas tran qpz_early integ i(vpz) from=4.5u to=7u
  meas tran qpz_late integ i(vpz) from=4.5u to=40u
  meas tran vo_end avg v(vo) from=39u to=40u
  let dvo_mv_{$case} = (vo_peak - vo_rest) * 1e3
  let q_early_fc_{$case} = (qpz_early - ipz_rest * 2.5u) / npz * 1e15
  let q_late_fc_{$case} = (qpz_late - ipz_rest * 35.5u) / npz * 1e15
  let return_mv_{$case} = (vo_end - vo_rest) * 1e3
  print dvo_mv_{$case} q_early_fc_{$case} q_late_fc_{$case} return_mv_{$case}
  if $index = 1
    meas tran idd_rest avg i(vdd) from=3u to=5u
    let vo_rest_v = vo_rest
    let ipz_rest_na = ipz_rest * 1e9
    let idd_ua = -idd_rest * 1e6
    print vo_rest_v ipz_rest_na idd_ua
  end
  if $index = 3
    meas tran en_max max v(vo) from=0.9u to=4.5u
    meas tran en_min min v(vo) from=0.9u to=4.5u
    let tp_en_excursion_mv = max(abs(en_max - vo_rest), abs(en_min - vo_rest)) * 1e3
    print tp_en_excursion_mv
  end
end
.endc
.end
