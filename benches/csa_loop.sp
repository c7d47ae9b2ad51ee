* topcsa csa_loop: CSA loop gain in place by Tian's double injection at the input gate, at cdet

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

* CHANNEL WITH THE CSA LOOP OPENED
* The same blocks and wire loads as topcsa, with the probe between the feedback node in and the input gate ing.
xbias ibias ib_csa ib_ota1 ib_ota2 ib_buf vg1 vbl vdd vss bias
xcsa in ing pz vo vtp tp_en ib_csa vdd vss csa
xpz pz v1 vg1 ptrim2 ptrim1 ptrim0 ib_ota1 vdd vss pzstage
xbq v1 v2 vg1 ptrim2 ptrim1 ptrim0 gtrim2 gtrim1 gtrim0 ib_ota2 vdd vss biquad
xbuf v2 vg1 vbl bufo ib_buf vdd vss bn2 bn2 bn1 bn1 buffer
xout bufo out ptrim2 ptrim1 ptrim0 vdd vss outpole
cwin in vss 200f
cwpz pz vss 300f

* NODESETS
* The blocks' levels as topcsa has them, so the operating point converges at once
.include spice/nodesets/csa.spice
.include spice/nodesets/bias.spice
.include spice/nodesets/buffer.spice

* PROBE
* The current injection is switched on by alter, which keeps the circuit, so the deck is parsed once.
vprobe ing in dc 0 ac 1
iprobe 0 ing dc 0 ac 0

.control
save v(in) v(ing) i(vprobe)
ac dec 40 10m 10g
let tvolt = -v(in)/v(ing)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10m 10g
let tcur = i(vprobe)/(1-i(vprobe))
let loop = (ac1.tvolt*tcur-1)/(ac1.tvolt+tcur+2)
let tr = real(loop)
let ti = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata csa_loop.txt tr ti
.endc
.end
