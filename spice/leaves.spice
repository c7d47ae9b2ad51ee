* topcsa leaf cells, as xschem netlists them into build/xschem
.include ../build/xschem/bias.spice
.include ../build/xschem/csa.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/trimsw.spice
.include ../build/xschem/trimswb.spice
.include ../build/xschem/buffer.spice
