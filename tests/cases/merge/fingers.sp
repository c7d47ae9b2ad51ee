* Four fingers of the CSA's input device drawn one by one, as one finger with mult and m, and as one device with nf

* SKY130 MODELS AT SS
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice

vdd vdd 0 1.8
vgate gate 0 0.9
vsingle single 0 0.4
vmult mult 0 0.4
vwide wide 0 0.4

* DEVICES
x1 single gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=0.725 as=0.725 pd=5.29 ps=5.29
x2 vdd gate single vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=0.725 as=0.725 pd=5.29 ps=5.29
x3 single gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=0.725 as=0.725 pd=5.29 ps=5.29
x4 vdd gate single vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=0.725 as=0.725 pd=5.29 ps=5.29
x5 mult gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=0.725 as=0.725 pd=5.29 ps=5.29 mult=4 m=4
x6 wide gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

.control
op
let single_ua = 1e6 * i(vsingle)
let mult_ua = 1e6 * i(vmult)
let wide_ua = 1e6 * i(vwide)
print single_ua mult_ua wide_ua
.endc
.end
