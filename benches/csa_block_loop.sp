* CSA block loop gain, phase margin and open-loop gain
.param vdd=1.8
.param inject=0 cdet=5p
.include build/xschem/csa.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
ib vbias ib 10u
rib vbias ib 10Meg

* DETECTOR AND WIRE LOADS
cdet in 0 {cdet}
ileak in 0 1n
cwin in 0 200f

* PZ NODE, TEST PINS
vpz pz 0 0.9
vvtp vtpsrc 0 {vdd}
rvtp vtpsrc vtp 50
ven ensrc 0 0
ren ensrc tp_en 1k

* LOOP PROBE BETWEEN THE FEEDBACK NODE in AND THE INPUT GATE ing
vprobe ing in dc 0 ac {1 - inject}
iprobe 0 ing dc 0 ac {inject}

* rdc forces in for the open-loop DC sweep only
vdc ind 0 dc 0
rdc ind in 1e15

xcsa in ing pz vo vtp tp_en ib vdd vss csa

.control
save in ing vo i(vprobe)

* OPEN-LOOP GAIN, vo from rest to rest + 0.4 V
op
let vo_rest = v(vo)
set vin_rest = $&v(in)
let vo_top = vo_rest + 0.4
set vo_top = $&vo_top
let start = v(in) - 1m
let stop = v(in) + 0.5m
set start = $&start
set stop = $&stop
print vo_rest
alter vdc dc = $vin_rest
alter rdc = 1m
dc vdc $start $stop 1u
let gain = -deriv(v(vo))
meas dc vin_top when v(vo)=$vo_top
set vin_top = $&vin_top
meas dc gain_min min gain from=$vin_top to=$vin_rest
let gain_avg = 0.4 / ($vin_rest - $vin_top)
print gain_min gain_avg
alter rdc = 1e15

* LOOP GAIN AT cdet 0 AND 10 pF, TIAN'S DOUBLE INJECTION
foreach value 0p 10p
  alterparam cdet = $value
  alterparam inject = 0
  reset
  ac dec 40 1e3 1e9
  set first = $curplot
  alterparam inject = 1
  alterparam cdet = $value
  reset
  ac dec 40 1e3 1e9
  let tvolt = -{$first}.v(in) / {$first}.v(ing)
  let tcur = i(vprobe) / (1 - i(vprobe))
  let t = (tvolt * tcur - 1) / (tvolt + tcur + 2)
  let t_mag = abs(t)
  let t_phase = 180 / pi * cph(t)
  meas ac f_unity when t_mag=1 fall=1
  meas ac phase_unity find t_phase at=f_unity
  let f_unity_mhz_{$value} = f_unity / 1e6
  let pm_deg_{$value} = 180 + phase_unity
  print f_unity_mhz_{$value} pm_deg_{$value}
end
.endc
.end
