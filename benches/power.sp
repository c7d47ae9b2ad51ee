* topcsa power: supply and bench current after settling, mid codes

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

xdut vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0 topcsa

.control
save i(vvdd) v(vdd) v(ibias)
tran 20n 4u
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vvdd) v(vdd) v(ibias)
.endc
.end
