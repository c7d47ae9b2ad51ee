* Bias currents, references and supply current
.param vdd=1.8
.include build/xschem/bias.spice

vdd vdd 0 {vdd}
vss vss 0 0

* NOMINAL LOADS
* Every output feeds an NMOS diode as its consumer does, and vbl takes the
* buffer's 119k reference path from a vg1 level.
ibench vdd ibias 10u
rbench vdd ibias 10Meg
xbias ibias ib_csa ib_ota1 ib_ota2 ib_buf vg1 vbl vdd vss bias
vmcsa ib_csa dcsa 0
xdcsa dcsa dcsa 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2
vmota1 ib_ota1 dota1 0
xdota1 dota1 dota1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2
vmota2 ib_ota2 dota2 0
xdota2 dota2 dota2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2
vmbuf ib_buf dbuf 0
xdbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2
vref ref 0 {vdd/2}
rref ref vbl 119k
iprobe 0 vbl dc 0 ac 1

* PIN RANGE
* Two more copies hold every output at the ends of the consumer's pin range.
vddlow vddlow 0 {vdd}
iblow vddlow ibiaslow 10u
rblow vddlow ibiaslow 10Meg
xlow ibiaslow low1 low2 low3 low4 vg1low vbllow vddlow vss bias
vlow1 low1 0 0.5
vlow2 low2 0 0.5
vlow3 low3 0 0.5
vlow4 low4 0 0.5
vddhigh vddhigh 0 {vdd}
ibhigh vddhigh ibiashigh 10u
rbhigh vddhigh ibiashigh 10Meg
xhigh ibiashigh high1 high2 high3 high4 vg1high vblhigh vddhigh vss bias
vhigh1 high1 0 0.9
vhigh2 high2 0 0.9
vhigh3 high3 0 0.9
vhigh4 high4 0 0.9

.control
set imin = ( )
set imax = ( )
foreach supply 1.8 1.71 1.89
  alterparam vdd = $supply
  reset
  op
  let i_csa_ua = 1e6 * i(vmcsa)
  let i_ota1_ua = 1e6 * i(vmota1)
  let i_ota2_ua = 1e6 * i(vmota2)
  let i_buf_ua = 1e6 * i(vmbuf)
  let vg1_mv = 1000 * v(vg1)
  let vbl_mv = 1000 * v(vbl)
  let vbl_ratio = v(vbl) / $supply
  let ibias_v = v(ibias)
  let idd_ua = -1e6 * i(vdd)
  echo "supply $supply"
  print i_csa_ua i_ota1_ua i_ota2_ua i_buf_ua vg1_mv vbl_mv vbl_ratio ibias_v idd_ua
  let outputs = vector(12)
  let outputs[0] = i(vmcsa) / 10u
  let outputs[1] = i(vmota1) / 7.5u
  let outputs[2] = i(vmota2) / 5u
  let outputs[3] = i(vmbuf) / 5u
  let outputs[4] = i(vlow1) / 10u
  let outputs[5] = i(vlow2) / 7.5u
  let outputs[6] = i(vlow3) / 5u
  let outputs[7] = i(vlow4) / 5u
  let outputs[8] = i(vhigh1) / 10u
  let outputs[9] = i(vhigh2) / 7.5u
  let outputs[10] = i(vhigh3) / 5u
  let outputs[11] = i(vhigh4) / 5u
  let low = vecmin(outputs)
  let high = vecmax(outputs)
  set imin = ( $imin $&low )
  set imax = ( $imax $&high )
end

* SPREAD
* Largest less smallest output current over pin range and supply, each output
* in percent of its own nominal (10, 7.5, 5 and 5 uA). Half of it is the
* excursion around the centre.
compose lows values $imin
compose highs values $imax
let i_spread_pct = 100 * (vecmax(highs) - vecmin(lows))
print i_spread_pct

* VBL FOLLOWER
* Output impedance at vbl, at 1 kHz and its largest value up to 1 GHz
alterparam vdd = 1.8
reset
ac dec 20 1e3 1e9
let zvbl = abs(v(vbl))
let zvbl_dc_ohm = zvbl[0]
let zvbl_max_ohm = vecmax(zvbl)
print zvbl_dc_ohm zvbl_max_ohm
.endc
.end
