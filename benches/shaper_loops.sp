* topcsa shaper_loops: OTA1, OTA2 and buffer loop gains in place, mid codes

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

* CHANNEL WITH THE SHAPER LOOPS OPENABLE
* The same blocks and wire loads as topcsa. Each amplifier's inverting input is reached through a probe,
* which is a short until its own injection is switched on (Tian's double injection).
xbias ibias ib_csa ib_ota1 ib_ota2 ib_buf vg1 vbl vdd vss bias
xcsa in in pz vo vtp tp_en ib_csa vdd vss csa
xpz pz pzs v1 vg1 ptrim2 ptrim1 ptrim0 ib_ota1 vdd vss pzloop
xbq v1 v2 sum sums vg1 ptrim2 ptrim1 ptrim0 gtrim2 gtrim1 gtrim0 ib_ota2 vdd vss bqloop
xbuf v2 vg1 vbl bufo ib_buf vdd vss bn2 bn2g bn1 bn1g buffer
xout bufo out ptrim2 ptrim1 ptrim0 vdd vss outpole
cwin in vss 200f
cwpz pz vss 300f

* NODESETS
* The blocks' levels as topcsa has them, so the operating point converges at once
.include spice/nodesets/csa.spice
.include spice/nodesets/bias.spice
.include spice/nodesets/buffer.spice

* PROBES
* Each injection is switched on by alter, which keeps the circuit, so no run parses the deck again.
vprobe1 pzs pz dc 0 ac 0
iprobe1 0 pzs dc 0 ac 0
vprobe2 sums sum dc 0 ac 0
iprobe2 0 sums dc 0 ac 0
vprobe3 bn2g bn2 dc 0 ac 0
iprobe3 0 bn2g dc 0 ac 0
vprobe4 bn1g bn1 dc 0 ac 0
iprobe4 0 bn1g dc 0 ac 0

.control
save v(pz) v(pzs) i(vprobe1) v(sum) v(sums) i(vprobe2) v(bn2) v(bn2g) i(vprobe3) v(bn1) v(bn1g) i(vprobe4)
set wr_singlescale
set wr_vecnames

* OTA1
alter @vprobe1[acmag] = 1
ac dec 40 10m 1g
let tvolt = -v(pz)/v(pzs)
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 40 10m 1g
let tcur = i(vprobe1)/(1-i(vprobe1))
let loop = (ac1.tvolt*tcur-1)/(ac1.tvolt+tcur+2)
let tr = real(loop)
let ti = imag(loop)
wrdata ota1_loop.txt tr ti

* OTA2
alter @iprobe1[acmag] = 0
alter @vprobe2[acmag] = 1
ac dec 40 10m 1g
let tvolt = -v(sum)/v(sums)
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 40 10m 1g
let tcur = i(vprobe2)/(1-i(vprobe2))
let loop = (ac3.tvolt*tcur-1)/(ac3.tvolt+tcur+2)
let tr = real(loop)
let ti = imag(loop)
wrdata ota2_loop.txt tr ti

* BUFFER OUTPUT AMPLIFIER
alter @iprobe2[acmag] = 0
alter @vprobe3[acmag] = 1
ac dec 40 10m 1g
let tvolt = -v(bn2)/v(bn2g)
alter @vprobe3[acmag] = 0
alter @iprobe3[acmag] = 1
ac dec 40 10m 1g
let tcur = i(vprobe3)/(1-i(vprobe3))
let loop = (ac5.tvolt*tcur-1)/(ac5.tvolt+tcur+2)
let tr = real(loop)
let ti = imag(loop)
wrdata buffer_loop.txt tr ti

* BUFFER REFERENCE AMPLIFIER
alter @iprobe3[acmag] = 0
alter @vprobe4[acmag] = 1
ac dec 40 10m 1g
let tvolt = -v(bn1)/v(bn1g)
alter @vprobe4[acmag] = 0
alter @iprobe4[acmag] = 1
ac dec 40 10m 1g
let tcur = i(vprobe4)/(1-i(vprobe4))
let loop = (ac7.tvolt*tcur-1)/(ac7.tvolt+tcur+2)
let tr = real(loop)
let ti = imag(loop)
wrdata reference_loop.txt tr ti
.endc
.end
