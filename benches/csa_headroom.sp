* topcsa csa_headroom: saturation margin of each CSA device at rest and at the 100 fC peak

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

.param qdet=100 tdet=10u

xdut vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0 topcsa

* Margin is Vds - Vdsat in mV, with Vds in the device's own sign (the model gives a PMOS its Vsd). Mf runs in weak inversion,
* where Vdsat says little, so its margin is its Vsd less the 150 mV that keeps its current off its drain.
* A copy shares Mf's source and gate, so its margin is its own Vsd less Mf's Vdsat.

.control
save @m.xdut.xcsa.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcsa.xmn1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcsa.xmnb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcsa.xmnb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcsa.xmnb4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcsa.xmnb4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcsa.xmnb5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcsa.xmnb5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcsa.xmp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcsa.xmpf.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xmpf.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcsa.xmpb3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xmpb3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcsa.xmpb4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xmpb4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcsa.xmfol.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcsa.xmfol.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcsa.xmf.msky130_fd_pr__pfet_01v8[vdsat]
save v(xdut.vo) v(xdut.xcsa.s) v(in) v(xdut.pz) v(xdut.xcsa.vgf) v(xdut.xcsa.fold)
tran 10n 13u

* REST AND PEAK
* The peak is taken where vo first reaches 99.5% of its swing, since the reset starts at once.
meas tran vo_rest find v(xdut.vo) at=9.9u
meas tran vo_top max v(xdut.vo) from=10u to=13u
let vo_swing_mv = (vo_top - vo_rest) * 1e3
let level = vo_rest + 0.995 * (vo_top - vo_rest)
meas tran t_peak when v(xdut.vo)=level rise=1 from=10u
let t_rest = 9.9u
print vo_rest vo_swing_mv t_peak
let least = 1e3

* REST
meas tran vds find @m.xdut.xcsa.xmn1.msky130_fd_pr__nfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmn1.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_rest
let sat_mn1_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_rest
let sat_mnc_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmnb1.msky130_fd_pr__nfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmnb1.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_rest
let sat_mnb1_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmnb4.msky130_fd_pr__nfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmnb4.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_rest
let sat_mnb4_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmnb5.msky130_fd_pr__nfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmnb5.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_rest
let sat_mnb5_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_rest
let sat_m1_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_rest
let sat_mpc_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmp3.msky130_fd_pr__pfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmp3.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_rest
let sat_mp3_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmpf.msky130_fd_pr__pfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmpf.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_rest
let sat_mpf_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmpb3.msky130_fd_pr__pfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmpb3.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_rest
let sat_mpb3_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmpb4.msky130_fd_pr__pfet_01v8[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmpb4.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_rest
let sat_mpb4_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmfol.msky130_fd_pr__pfet_01v8_lvt[vds] at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmfol.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&t_rest
let sat_mfol_rest_mv = (vds - abs(vdsat)) * 1e3
meas tran vs find v(xdut.xcsa.s) at=$&t_rest
meas tran vin find v(in) at=$&t_rest
meas tran vpz find v(xdut.pz) at=$&t_rest
meas tran vdsat find @m.xdut.xcsa.xmf.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_rest
let mf_vsd_rest_mv = (vs - vin) * 1e3
let sat_mf_rest_mv = mf_vsd_rest_mv - 150
let sat_mpz_rest_mv = (vs - vpz - abs(vdsat)) * 1e3

* PEAK
meas tran vds find @m.xdut.xcsa.xmn1.msky130_fd_pr__nfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmn1.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_peak
let sat_mn1_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmnc.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_peak
let sat_mnc_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmnb1.msky130_fd_pr__nfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmnb1.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_peak
let sat_mnb1_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmnb4.msky130_fd_pr__nfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmnb4.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_peak
let sat_mnb4_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmnb5.msky130_fd_pr__nfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmnb5.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_peak
let sat_mnb5_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_peak
let sat_m1_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_peak
let sat_mpc_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmp3.msky130_fd_pr__pfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmp3.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_peak
let sat_mp3_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmpf.msky130_fd_pr__pfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmpf.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_peak
let sat_mpf_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmpb3.msky130_fd_pr__pfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmpb3.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_peak
let sat_mpb3_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmpb4.msky130_fd_pr__pfet_01v8[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmpb4.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_peak
let sat_mpb4_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vds find @m.xdut.xcsa.xmfol.msky130_fd_pr__pfet_01v8_lvt[vds] at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmfol.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=$&t_peak
let sat_mfol_peak_mv = (vds - abs(vdsat)) * 1e3
meas tran vs find v(xdut.xcsa.s) at=$&t_peak
meas tran vin find v(in) at=$&t_peak
meas tran vpz find v(xdut.pz) at=$&t_peak
meas tran vdsat find @m.xdut.xcsa.xmf.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_peak
let mf_vsd_peak_mv = (vs - vin) * 1e3
let sat_mf_peak_mv = mf_vsd_peak_mv - 150
let sat_mpz_peak_mv = (vs - vpz - abs(vdsat)) * 1e3

* LEAST
if sat_mn1_rest_mv < least
  let least = sat_mn1_rest_mv
end
if sat_mnc_rest_mv < least
  let least = sat_mnc_rest_mv
end
if sat_mnb1_rest_mv < least
  let least = sat_mnb1_rest_mv
end
if sat_mnb4_rest_mv < least
  let least = sat_mnb4_rest_mv
end
if sat_mnb5_rest_mv < least
  let least = sat_mnb5_rest_mv
end
if sat_m1_rest_mv < least
  let least = sat_m1_rest_mv
end
if sat_mpc_rest_mv < least
  let least = sat_mpc_rest_mv
end
if sat_mp3_rest_mv < least
  let least = sat_mp3_rest_mv
end
if sat_mpf_rest_mv < least
  let least = sat_mpf_rest_mv
end
if sat_mpb3_rest_mv < least
  let least = sat_mpb3_rest_mv
end
if sat_mpb4_rest_mv < least
  let least = sat_mpb4_rest_mv
end
if sat_mfol_rest_mv < least
  let least = sat_mfol_rest_mv
end
if sat_mf_rest_mv < least
  let least = sat_mf_rest_mv
end
if sat_mpz_rest_mv < least
  let least = sat_mpz_rest_mv
end
if sat_mn1_peak_mv < least
  let least = sat_mn1_peak_mv
end
if sat_mnc_peak_mv < least
  let least = sat_mnc_peak_mv
end
if sat_mnb1_peak_mv < least
  let least = sat_mnb1_peak_mv
end
if sat_mnb4_peak_mv < least
  let least = sat_mnb4_peak_mv
end
if sat_mnb5_peak_mv < least
  let least = sat_mnb5_peak_mv
end
if sat_m1_peak_mv < least
  let least = sat_m1_peak_mv
end
if sat_mpc_peak_mv < least
  let least = sat_mpc_peak_mv
end
if sat_mp3_peak_mv < least
  let least = sat_mp3_peak_mv
end
if sat_mpf_peak_mv < least
  let least = sat_mpf_peak_mv
end
if sat_mpb3_peak_mv < least
  let least = sat_mpb3_peak_mv
end
if sat_mpb4_peak_mv < least
  let least = sat_mpb4_peak_mv
end
if sat_mfol_peak_mv < least
  let least = sat_mfol_peak_mv
end
if sat_mf_peak_mv < least
  let least = sat_mf_peak_mv
end
if sat_mpz_peak_mv < least
  let least = sat_mpz_peak_mv
end
let sat_margin_min_mv = least
print sat_mn1_rest_mv sat_mnc_rest_mv sat_mnb1_rest_mv sat_mnb4_rest_mv sat_mnb5_rest_mv sat_m1_rest_mv
print sat_mpc_rest_mv sat_mp3_rest_mv sat_mpf_rest_mv sat_mpb3_rest_mv sat_mpb4_rest_mv sat_mfol_rest_mv
print sat_mf_rest_mv sat_mpz_rest_mv sat_mn1_peak_mv sat_mnc_peak_mv sat_mnb1_peak_mv sat_mnb4_peak_mv
print sat_mnb5_peak_mv sat_m1_peak_mv sat_mpc_peak_mv sat_mp3_peak_mv sat_mpf_peak_mv sat_mpb3_peak_mv
print sat_mpb4_peak_mv sat_mfol_peak_mv sat_mf_peak_mv sat_mpz_peak_mv
meas tran s_rest find v(xdut.xcsa.s) at=9.9u
meas tran in_rest find v(in) at=9.9u
meas tran vgf_rest find v(xdut.xcsa.vgf) at=9.9u
meas tran fold_rest find v(xdut.xcsa.fold) at=9.9u
print mf_vsd_rest_mv mf_vsd_peak_mv s_rest in_rest vgf_rest fold_rest sat_margin_min_mv
.endc
.end
