* The shaper's last pole, after the buffer's gain, so that no wide noise band reaches out. Its resistor is
* scaled by the peaking code as R1, Ra, Rb and Rc are, which keeps the pulse shape and the gain over the code.
.subckt outpole in out ptrim2 ptrim1 ptrim0 vdd vss

* RO, 10.29 k at code 3
XROBASE in ro_0 vss sky130_fd_pr__res_high_po W=1.41 L=27.65 mult=1 m=1  $ 0.64 of 10.29 k
XROP0 ro_0 ro_1 vss sky130_fd_pr__res_high_po W=1.41 L=4.42 mult=1 m=1  $ 0.12 of unit
XSROP0 ro_0 ro_1 ptrim0 vdd vss trimswb
XROP1 ro_1 ro_2 vss sky130_fd_pr__res_high_po W=1.41 L=9.79 mult=1 m=1  $ 0.24 of unit
XSROP1 ro_1 ro_2 ptrim1 vdd vss trimswb
XROP2 ro_2 out vss sky130_fd_pr__res_high_po W=1.41 L=20.50 mult=1 m=1  $ 0.48 of unit
XSROP2 ro_2 out ptrim2 vdd vss trimswb

* CO, 3 units of 8 pF
* 270 ns with RO and the 2 pF sampling load. kT/C of the 26 pF is 13 uV at out.
XCO_0 out vss sky130_fd_pr__cap_mim_m3_1 W=63.2 L=63.2 MF=1 m=1
XCO_1 out vss sky130_fd_pr__cap_mim_m3_1 W=63.2 L=63.2 MF=1 m=1
XCO_2 out vss sky130_fd_pr__cap_mim_m3_1 W=63.2 L=63.2 MF=1 m=1
* NODESETS
.include nodesets/outpole.spice

.ends outpole
