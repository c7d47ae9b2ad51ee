* topcsa channel

.include pzstage.spice
.include biquad.spice
.include outpole.spice

.subckt topcsa vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0

* BIAS
xbias ibias ib_csa ib_ota1 ib_ota2 ib_buf vg1 vbl vdd vss bias

* CHARGE AMPLIFIER
xcsa in in pz vo vtp tp_en ib_csa vdd vss csa

* SHAPER
xpz pz v1 vg1 ptrim2 ptrim1 ptrim0 ib_ota1 vdd vss pzstage
xbq v1 v2 vg1 ptrim2 ptrim1 ptrim0 gtrim2 gtrim1 gtrim0 ib_ota2 vdd vss biquad

* OUTPUT
xbuf v2 vg1 vbl bufo ib_buf vdd vss bn2 bn2 bn1 bn1 buffer
xout bufo out ptrim2 ptrim1 ptrim0 vdd vss outpole

* WIRE LOADS
* Estimates for the routes from the pad to in and from the CSA to the PZ stage, which are not drawn yet. vo lies
* inside the drawn CSA, whose extracted netlist carries its wiring.
cwin in vss 200f
cwpz pz vss 300f

* NODESETS
* Newton's method fails from zero and gmin stepping then takes most of a run's time, so every channel run
* starts from the levels of the blocks at ss_cold (make nodesets).
.include nodesets/csa.spice
.include nodesets/bias.spice
.include nodesets/buffer.spice

.ends topcsa
