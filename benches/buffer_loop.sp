* Buffer loop gains and phase margins in place
.param vdd=1.8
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

* DRIVES
* v2 comes from an OTA output, modelled by 200 ohm. Each loop is driven at its
* own non-inverting input: v2 for the output amplifier, vg1 for the reference.
vsig v2s 0 dc {vdd/2} ac 0
rsig v2s v2 200
iref 0 vg1 dc 0 ac 0

xbuf v2 vg1 vbl out ib_buf vdd vss n2 n2 n1 n1 buffer

* PEAKING CODE 3 FOR THE OUTPUT POLE
vp0 p0s 0 {vdd}
vp1 p1s 0 {vdd}
vp2 p2s 0 0
rp0 p0s ptrim0 1k
rp1 p1s ptrim1 1k
rp2 p2s ptrim2 1k

* OUTPUT POLE AND SAMPLING LOAD
xout out outf ptrim2 ptrim1 ptrim0 vdd vss outpole
cl outf 0 2p

.control
save v2 vg1 out outf n2 n1 vdd#branch

* SUPPLY
* Bias with its four outputs and the bench current, and the buffer
op
let idd_ua = -1e6 * i(vdd)
print idd_ua

* OUTPUT AMPLIFIER
* n2 reaches the input pair's gate only, so the return ratio at that gate is
* n2 / (v2 - n2) when the loop is driven from v2.
alter vsig acmag = 1
ac dec 40 1e3 1e9
let t = v(n2) / (v(v2) - v(n2))
let t_mag = abs(t)
let t_phase = 180 + 180 / pi * cph(t)
meas ac ugf_out when t_mag=1 fall=1
meas ac pm_out_deg find t_phase at=ugf_out
meas ac gain_out_db find vdb(t) at=1e3
meas ac gain_db find vdb(outf) at=1e3
meas ac bw_3db when vdb(outf)=gain_db-3 fall=1
let ugf_out_mhz = ugf_out / 1e6
let bw_mhz = bw_3db / 1e6
print ugf_out_mhz pm_out_deg gain_out_db bw_mhz
set pm_out = $&pm_out_deg

* REFERENCE AMPLIFIER
alter vsig acmag = 0
alter iref acmag = 1
ac dec 40 1e3 1e9
let t = v(n1) / (v(vg1) - v(n1))
let t_mag = abs(t)
let t_phase = 180 + 180 / pi * cph(t)
meas ac ugf_ref when t_mag=1 fall=1
meas ac pm_ref_deg find t_phase at=ugf_ref
let ugf_ref_mhz = ugf_ref / 1e6
print ugf_ref_mhz pm_ref_deg

let pm_deg = $pm_out
if pm_ref_deg < pm_deg
  let pm_deg = pm_ref_deg
end
print pm_deg
.endc
.end
