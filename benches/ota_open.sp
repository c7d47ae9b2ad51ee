* ota open-loop gain and phase margin with the loads and feedback factors of OTA1 and OTA2
.param vdd=1.8

.include build/xschem/ota.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vref vg1 0 {vdd/2}
iota1 vdd ib1 10u
rota1 vdd ib1 10meg
iota2 vdd ib2 10u
rota2 vdd ib2 10meg

* OTA1, LOADED BY C1 INTO CPZ AND BY RA INTO C2
* The loop is closed for DC only, through 1 G and 1 F.
vin1 inp1 vg1 dc 0 ac 1
x1 inp1 inn1 out1 ib1 vdd vss ota
rdc1 out1 inn1 1e9
cdc1 inn1 vss 1
cload1 out1 pzload 6.67p
cpz pzload vss 10.3p
rpz pzload vg1 1e9
rload1 out1 xload 11.6k
cload2 xload vss 31.7p

* OTA2, LOADED BY THE BUFFER STAND-IN, C4 AND RB
vin2 inp2 vg1 dc 0 ac 1
x2 inp2 inn2 out2 ib2 vdd vss ota
rdc2 out2 inn2 1e9
cdc2 inn2 vss 1
rbuf out2 vg1 100k
cbuf out2 vss 2.5p
c4 out2 vss 6.67p
rload3 out2 xload3 16.4k
cload3 xload3 vss 31.7p

.control
save v(out1) v(out2)
ac dec 50 10 1g
meas ac gain1 find vdb(out1) at=10
* OTA1 closes its loop through C1 against Cpz, so its feedback factor is about 0.39 (-8.2 dB).
let loop1 = vdb(out1) - 8.2
meas ac unity1 when loop1=0
meas ac phase1 find vp(out1) when loop1=0
meas ac gain2 find vdb(out2) at=10
meas ac unity2 when vdb(out2)=0
meas ac phase2 find vp(out2) when vdb(out2)=0
let ota1_gain_db = gain1
let ota1_crossover_mhz = unity1 / 1e6
let ota1_pm_deg = 180 + phase1 * 180 / pi
let ota2_gain_db = gain2
let ota2_ugf_mhz = unity2 / 1e6
let ota2_pm_deg = 180 + phase2 * 180 / pi
echo "ota1_gain_db = $&ota1_gain_db"
echo "ota1_crossover_mhz = $&ota1_crossover_mhz"
echo "ota1_pm_deg = $&ota1_pm_deg"
echo "ota2_gain_db = $&ota2_gain_db"
echo "ota2_ugf_mhz = $&ota2_ugf_mhz"
echo "ota2_pm_deg = $&ota2_pm_deg"
.endc
.end
