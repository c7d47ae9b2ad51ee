* shaper output noise at v2 against vg1, mid codes
.param vdd=1.8
.param ptrim=3 gtrim=3

.include build/xschem/ota.spice
.include build/xschem/trimsw.spice
.include build/xschem/trimswb.spice
.include spice/pzstage.spice
.include spice/biquad.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iota1 vdd ib1 10u
rota1 vdd ib1 10meg
iota2 vdd ib2 10u
rota2 vdd ib2 10meg
vref ref 0 {vdd/2}
rref ref vg1 10k
cref vg1 0 10p

* TRIM PINS
vp0 p0s 0 {vdd*(ptrim-2*floor(ptrim/2))}
vp1 p1s 0 {vdd*(floor(ptrim/2)-2*floor(ptrim/4))}
vp2 p2s 0 {vdd*floor(ptrim/4)}
rp0 p0s ptrim0 1k
rp1 p1s ptrim1 1k
rp2 p2s ptrim2 1k
vg0 g0s 0 {vdd*(gtrim-2*floor(gtrim/2))}
vg1s g1s 0 {vdd*(floor(gtrim/2)-2*floor(gtrim/4))}
vg2 g2s 0 {vdd*floor(gtrim/4)}
rg0 g0s gtrim0 1k
rg1 g1s gtrim1 1k
rg2 g2s gtrim2 1k

* CSA STAND-IN
* Cpz returns to its own 0.9 V node and the copies' 40 nA enter pz as DC.
vcpz cpzref 0 {vdd/2}
cpz pz cpzref 10p
cwire pz 0 0.3p
ileak 0 pz 40n
iq 0 pz dc 0 ac 1

* SHAPER
xpz pz v1 vg1 ptrim2 ptrim1 ptrim0 ib1 vdd vss pzstage
xbq v1 v2 vg1 ptrim2 ptrim1 ptrim0 gtrim2 gtrim1 gtrim0 ib2 vdd vss biquad

* BUFFER STAND-IN
rbuf v2 vg1 100k
cbuf v2 0 2.5p

.control
noise v(v2,vg1) iq dec 40 100 100meg 1
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
