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

* PROBES
.param v1inj=0 i1inj=0 v2inj=0 i2inj=0 v3inj=0 i3inj=0 v4inj=0 i4inj=0
vprobe1 pzs pz dc 0 ac {v1inj}
iprobe1 0 pzs dc 0 ac {i1inj}
vprobe2 sums sum dc 0 ac {v2inj}
iprobe2 0 sums dc 0 ac {i2inj}
vprobe3 bn2g bn2 dc 0 ac {v3inj}
iprobe3 0 bn2g dc 0 ac {i3inj}
vprobe4 bn1g bn1 dc 0 ac {v4inj}
iprobe4 0 bn1g dc 0 ac {i4inj}

.control
save v(pz) v(pzs) i(vprobe1) v(sum) v(sums) i(vprobe2) v(bn2) v(bn2g) i(vprobe3) v(bn1) v(bn1g) i(vprobe4)
set wr_singlescale
set wr_vecnames

* OTA1
alterparam v1inj=1
reset
ac dec 40 10m 1g
let tvolt = -v(pz)/v(pzs)
alterparam v1inj=0
alterparam i1inj=1
reset
ac dec 40 10m 1g
let tcur = i(vprobe1)/(1-i(vprobe1))
let loop = (ac1.tvolt*tcur-1)/(ac1.tvolt+tcur+2)
let tr = real(loop)
let ti = imag(loop)
wrdata ota1_loop.txt tr ti

* OTA2
alterparam i1inj=0
alterparam v2inj=1
reset
ac dec 40 10m 1g
let tvolt = -v(sum)/v(sums)
alterparam v2inj=0
alterparam i2inj=1
reset
ac dec 40 10m 1g
let tcur = i(vprobe2)/(1-i(vprobe2))
let loop = (ac3.tvolt*tcur-1)/(ac3.tvolt+tcur+2)
let tr = real(loop)
let ti = imag(loop)
wrdata ota2_loop.txt tr ti

* BUFFER OUTPUT AMPLIFIER
alterparam i2inj=0
alterparam v3inj=1
reset
ac dec 40 10m 1g
let tvolt = -v(bn2)/v(bn2g)
alterparam v3inj=0
alterparam i3inj=1
reset
ac dec 40 10m 1g
let tcur = i(vprobe3)/(1-i(vprobe3))
let loop = (ac5.tvolt*tcur-1)/(ac5.tvolt+tcur+2)
let tr = real(loop)
let ti = imag(loop)
wrdata buffer_loop.txt tr ti

* BUFFER REFERENCE AMPLIFIER
alterparam i3inj=0
alterparam v4inj=1
reset
ac dec 40 10m 1g
let tvolt = -v(bn1)/v(bn1g)
alterparam v4inj=0
alterparam i4inj=1
reset
ac dec 40 10m 1g
let tcur = i(vprobe4)/(1-i(vprobe4))
let loop = (ac7.tvolt*tcur-1)/(ac7.tvolt+tcur+2)
let tr = real(loop)
let ti = imag(loop)
wrdata reference_loop.txt tr ti
.endc
.end
