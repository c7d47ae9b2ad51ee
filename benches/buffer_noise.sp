* Buffer output noise with its references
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

* v2 rests on vg1, as the shaper holds it, so vg1 noise reaches both inputs.
* The 200 ohm OTA output impedance is kept noiseless, because its noise belongs
* to the shaper.
vsig v2s vg1 dc 0 ac 1
rsig v2s v2 200 noisy=0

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
op
noise v(outf) vsig dec 20 1e3 1e8
setplot noise1
let density = onoise_spectrum
let density_nv_100k = 1e9 * density[40]
let density_nv_1m = 1e9 * density[60]
print density_nv_100k density_nv_1m
setplot noise2
let noise_uv = 1e6 * onoise_total
print noise_uv
let noise_e = noise_uv / 1.6
print noise_e
.endc
.end
