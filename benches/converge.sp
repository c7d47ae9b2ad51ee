* topcsa converge: the channel's operating point from the blocks' own nodesets, mid codes

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

xdut vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0 topcsa

.control
op
rusage totiter
.endc
.end
