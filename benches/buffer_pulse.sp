* Buffer pulse response, gain, baseline and linearity
.param vdd=1.8 level=1
.include build/xschem/bias.spice
.include build/xschem/buffer.spice
.include build/xschem/trimswb.spice
.include spice/outpole.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibench vdd ibias 10u
rbench vdd ibias 10Meg

* BIAS AND CONSUMER STAND-INS
xbias ibias ib_csa ib_ota1 ib_ota2 ib_buf vg1 vbl vdd vss bias
vcsa ib_csa 0 0.7
vota1 ib_ota1 0 0.7
vota2 ib_ota2 0 0.7

* SHAPED PULSE
* A 10 ns charge into a 555 ns pole, then a complex pair at 2.1 Mrad/s with
* damping 0.857. The pulse peaks 1.00 us after the charge, at 0.4 V on v2 for
* level 1, and the output pole delays it at out.
ipulse 0 sa pulse(0 1m 1u 1n 1n 10n 1)
ra sa 0 555
ca sa 0 1n
eshape sb 0 sa 0 1
rb sb sm 816
lb sm sc 227u
cb sc 0 1n
eout so vg1 sc 0 {level*0.4/3.631m}
vstatic sd so dc 0
* OTA output impedance
rso sd v2 200

xbuf v2 vg1 vbl bufo ib_buf vdd vss n2 n2 n1 n1 buffer

* PEAKING CODE 3 FOR THE OUTPUT POLE
vp0 p0s 0 {vdd}
vp1 p1s 0 {vdd}
vp2 p2s 0 0
rp0 p0s ptrim0 1k
rp1 p1s ptrim1 1k
rp2 p2s ptrim2 1k

* OUTPUT POLE AND SAMPLING LOAD
xout bufo out ptrim2 ptrim1 ptrim0 vdd vss outpole
cl out 0 2p

.control
save v2 vg1 vbl out

* STATIC TRANSFER, out from 0.25 to 1.35 V
op
let gb = 5 / 2
let top = (1.35 - v(vbl)) / gb
let bottom = (0.25 - v(vbl)) / gb
set top = $&top
set bottom = $&bottom
dc vstatic $bottom $top 2m
let x = v(v2) - v(vg1)
let y = v(out)
let n = length(x)
let sx = mean(x) * n
let sy = mean(y) * n
let sxx = mean(x * x) * n
let sxy = mean(x * y) * n
let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
let icpt = (sy - slope * sx) / n
let dc_inl_pct = 100 * vecmax(abs(y - icpt - slope * x)) / 1.1
let dc_gain = slope
print dc_gain dc_inl_pct

* PULSES
* Peaks at 0 to 1.0 of full scale in steps of 0.2, and 1.1 to reach 1.35 V
set bases = ( )
set peaks = ( )
set inputs = ( )
set lows = ( )
set delays = ( )
set times = ( )
foreach lv 0 0.2 0.4 0.6 0.8 1.0 1.1
  alterparam level = $lv
  reset
  tran 5n 6u
  meas tran base find v(out) at=0.95u
  meas tran inbase find v(v2) at=0.95u
  meas tran pk max v(out) from=1u to=4u
  meas tran t_pk max_at v(out) from=1u to=4u
  meas tran inpk max v(v2) from=1u to=4u
  meas tran t_in max_at v(v2) from=1u to=4u
  meas tran low min v(out) from=2.5u to=6u
  let peak = pk - base
  let input = inpk - inbase
  let under = base - low
  if under < 0
    let under = 0
  end
  let delay = t_pk - t_in
  let time = t_pk - 1u
  set bases = ( $bases $&base )
  set peaks = ( $peaks $&peak )
  set inputs = ( $inputs $&input )
  set lows = ( $lows $&under )
  set delays = ( $delays $&delay )
  set times = ( $times $&time )
end

* FIGURES
compose vbase values $bases
compose vpk values $peaks
compose vin values $inputs
compose vlow values $lows
compose vdelay values $delays
compose vtime values $times
let baseline_mv = 1000 * vbase[0]
let gain = vpk[5] / vin[5]
let gain_top = vpk[6] / vin[6]
let out_top_v = vbase[6] + vpk[6]
let delay_ns = 1e9 * vdelay[5]
let peak_time_us = 1e6 * vtime[5]
let x = vin[0,5]
let y = vpk[0,5]
let sx = mean(x) * 6
let sy = mean(y) * 6
let sxx = mean(x * x) * 6
let sxy = mean(x * y) * 6
let slope = (6 * sxy - sx * sy) / (6 * sxx - sx * sx)
let icpt = (sy - slope * sx) / 6
let inl_pct = 100 * vecmax(abs(y - icpt - slope * x)) / vpk[5]
let undershoot_pct = 100 * vlow[5] / vpk[5]
print baseline_mv gain gain_top out_top_v delay_ns peak_time_us inl_pct undershoot_pct
.endc
.end
