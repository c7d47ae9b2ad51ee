* Two topcsa channels on one supply, each with its own detector, bias current and load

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

* The channel's operating point lies along a slow mode of its reset, where Newton's method stops up to 0.5 mV
* short of the solution at the default reltol.
.option reltol=1e-4

* SUPPLIES
vvdd vdd 0 1.8
vvss vss 0 0

* BIAS
* One 10 uA reference, copied once for each channel as the chip's PMOS mirror would. The copies are ideal here.
iref 0 ref 10u
vref ref 0 0
fbias_a vdd ibias_a vref 1
fbias_b vdd ibias_b vref 1

* TEST PULSE AT REST
vvtp vtp 0 1.8
vtp_en tp_en 0 0

* TRIM CODES
* Both codes at 3, the middle of their range.
vtrim2 trim2 0 0
vtrim1 trim1 0 1.8
vtrim0 trim0 0 1.8

* DETECTORS
* The leakage leaves the input, as the electrons collected at the anode do.
cdet_a in_a vss 5p
ileak_a in_a vss 1n
cdet_b in_b vss 5p
ileak_b in_b vss 1n

* CHANNELS
xch_a vdd vss in_a out_a ibias_a vtp tp_en trim2 trim1 trim0 trim2 trim1 trim0 topcsa
xch_b vdd vss in_b out_b ibias_b vtp tp_en trim2 trim1 trim0 trim2 trim1 trim0 topcsa

* SAMPLING LOADS
cload_a out_a vss 2p
cload_b out_b vss 2p

.control
op
let baseline_a_mv = 1000 * v(out_a)
let baseline_b_mv = 1000 * v(out_b)
let input_a_mv = 1000 * v(in_a)
let input_b_mv = 1000 * v(in_b)
let supply_ua = -1e6 * i(vvdd)
print baseline_a_mv baseline_b_mv input_a_mv input_b_mv supply_ua
.endc
.end
