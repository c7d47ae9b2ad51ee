* topcsa csa alone: CSA loop gain by Tian's double injection at the input gate, at cdet, with the PZ stage as its load

.include build/xschem/bias.spice
.include build/xschem/ota.spice
.include build/xschem/trimswb.spice
.include spice/pzstage.spice

.param vdd=1.8 cdet=5p ileak=1n

* SUPPLIES AND BENCH CURRENT
vvdd vdd 0 {vdd}
vvss vss 0 0
ibench vdd ibias 10u
rbench vdd ibias 10meg

* DETECTOR AND PAD
cdet in vss {cdet}
ileak in vss {ileak}
xdpad vss in sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20

* TEST PULSE AT REST, PEAKING CODE 3
vtps vtps 0 {vdd}
rtp vtps vtp 50
rtpen vss tp_en 1k
vpt hi 0 {vdd}
rpt0 hi ptrim0 1k
rpt1 hi ptrim1 1k
rpt2 vss ptrim2 1k

* CSA WITH ITS LOOP OPENED, BIAS AND PZ STAGE
* The route from the pad (in) and the route to the PZ stage (pz) are not drawn yet, so their loads are estimates.
xcsa in ing pz vo vtp tp_en ib_csa vdd vss csa
xbias ibias ib_csa ib_ota1 ib_ota2 ib_buf vg1 vbl vdd vss bias
xpz pz v1 vg1 ptrim2 ptrim1 ptrim0 ib_ota1 vdd vss pzstage
cwin in vss 200f
cwpz pz vss 300f
rota2 ib_ota2 vss 100k
rbuf ib_buf vss 100k

* NODESETS
* The blocks' levels as the channel has them, so the operating point converges at once
.include spice/nodesets/csa.spice
.include spice/nodesets/bias.spice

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
