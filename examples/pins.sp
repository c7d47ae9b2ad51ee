* Input load of the digital pins and the level of ibias, one topcsa channel at tt

* SKY130 MODELS AT TT
* These are the files of the tt section of sky130.lib.spice, included one by one: ngspice reads them in well
* under a second, and takes several seconds to find the same section through .lib.
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

* CHANNEL NETLISTS
* Named from this file's folder, so ngspice finds them from any folder it runs in.
.include ../spice/leaves.spice
.include ../spice/channel.spice

.option reltol=1e-4

* SUPPLIES AND BIAS
vvdd vdd 0 1.8
vvss vss 0 0
iibias vdd ibias 10u

* DETECTOR, TEST PULSE AND LOAD
cdet in vss 5p
ileak in vss 1n
vvtp vtp 0 1.8
cload out vss 2p

* DIGITAL PINS
vtp_en tp_en 0 0
vgtrim2 gtrim2 0 0
vgtrim1 gtrim1 0 0
vgtrim0 gtrim0 0 0
vptrim2 ptrim2 0 0
vptrim1 ptrim1 0 0
vptrim0 ptrim0 0 0

xch vdd vss in out ibias vtp tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0 topcsa

.control
* PIN CAPACITANCE
* All seven pins get 1 V of AC at once, so each source's current gives its pin's capacitance to every node but the
* other six, which swing with it. A pin driven alone reads the same within 0.1%.
set pins = ( tp_en gtrim2 gtrim1 gtrim0 ptrim2 ptrim1 ptrim0 )
foreach pin $pins
  alter v$pin acmag=1
end
set state = low
foreach level 0 1.8
  foreach pin $pins
    alter v$pin dc=$level
  end
  ac lin 1 100k 100k
  foreach pin $pins
    let cin_ff = -1e15 * imag(i(v$pin)) / (2 * pi * real(frequency))
    echo "cin_{$pin}_{$state}_ff = $&cin_ff"
  end
  set state = high
end

* IBIAS
* The pin's level at 10 uA and 10% either side, with every digital pin low
foreach pin $pins
  alter v$pin dc=0
end
dc iibias 9u 11u 1u
let ibias_9ua_mv = 1000 * v(ibias)[0]
let ibias_10ua_mv = 1000 * v(ibias)[1]
let ibias_11ua_mv = 1000 * v(ibias)[2]
print ibias_9ua_mv ibias_10ua_mv ibias_11ua_mv
.endc
.end
