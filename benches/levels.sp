* topcsa levels: the channel's operating point at rest and with the supply off, mid codes

.include spice/leaves.spice
.include spice/channel.spice
.include benches/fixture.spice

xdut vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0 topcsa

* Of two nodesets on one node the later holds, so these follow the instance.
.include benches/startup_nodesets.spice

.control
op
print all > levels_on.txt

* SUPPLY OFF
* The start-up bench begins here, with the pins driven and the bench current flowing.
alterparam vstart=0
reset
op
print all > levels_off.txt
.endc
.end
