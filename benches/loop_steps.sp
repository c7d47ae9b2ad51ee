* topcsa loop_steps: small closed-loop steps at the CSA output vo and the PZ stage output v1, mid codes

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

* CHANNEL WITH PZ REACHABLE
* The same blocks and wire loads as topcsa, with the PZ stage's summing node brought out for the step at v1.
xbias ibias ib_csa ib_ota1 ib_ota2 ib_buf vg1 vbl vdd vss bias
xcsa in in pz vo vtp tp_en ib_csa vdd vss csa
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

* STEP INTO PZ
* A current step into the PZ stage's summing node settles at v1 as -istep R1 through its own loop alone.
* It starts with the detector's marker, so both steps are timed alike.
.param qdet=1 tdet=2u istep=0
ipz pz vss pulse(0 {-istep} {tdet} 10n 10n 1 2)

.control
save v(vo) v(v1) v(mark)
set wr_singlescale
set wr_vecnames

* CSA: 1 fC from the detector
tran 2n 5u
wrdata step_vo.txt v(vo) v(mark)

* PZ STAGE: 200 nA into pz
alterparam qdet=0
alterparam istep=200n
reset
tran 2n 9u
wrdata step_v1.txt v(v1) v(mark)
.endc
.end
