* topcsa vg1 shift: undershoot after 100 fC with vg1 moved by -50, 0 and +50 mV, mid codes

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

.param qdet=100 tdet=10u dvg1=0

* CHANNEL WITH VG1 SHIFTED
* The same blocks and wire loads as topcsa, with a source between the bias block's vg1 and the shaper's.
xbias ibias ib_csa ib_ota1 ib_ota2 ib_buf vg1b vbl vdd vss bias
vshift vg1 vg1b dc {dvg1}
xcsa in in pz vo vtp tp_en ib_csa vdd vss csa
xpz pz v1 vg1 ptrim2 ptrim1 ptrim0 ib_ota1 vdd vss pzstage
xbq v1 v2 vg1 ptrim2 ptrim1 ptrim0 gtrim2 gtrim1 gtrim0 ib_ota2 vdd vss biquad
xbuf v2 vg1 vbl bufo ib_buf vdd vss bn2 bn2 bn1 bn1 buffer
xout bufo out ptrim2 ptrim1 ptrim0 vdd vss outpole
cwin in vss 200f
cwpz pz vss 300f

.control
save v(out) v(mark) v(pz) v(in)
set wr_singlescale
set wr_vecnames
foreach shift -50 0 50
  alterparam dvg1 = {$shift * 1e-3}
  reset
  tran 10n 70u
  wrdata vg1_shift_$shift v(out) v(mark) v(pz) v(in)
end
.endc
.end
