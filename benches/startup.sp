* topcsa startup: supply ramp with the detector at cdet, baseline settling

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

.param vstart=0

xdut vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0 topcsa

* The blocks' nodesets hold the levels at rest. These give the supply-off levels in their place, and of two
* nodesets on one node the later holds, so they follow the instance.
.include benches/startup_nodesets.spice

.control
save v(out)
tran 100n 1300u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out)

* BASELINE AT FULL SUPPLY
alterparam vstart=1
reset
tran 10n 3u
wrdata startup_rest.txt v(out)
.endc
.end
