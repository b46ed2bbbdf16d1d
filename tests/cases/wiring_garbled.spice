* wiring_garbled.spice : wiring_small with one capacitor value that does not parse
.subckt small vdd vss gp nlf
X0 vdd gp out vdd sg13_lv_pmos w=1u l=0.13u
X1 gp nlf cap_cmim l=36.5u w=36.5u
Cw0 gp vss 4.5e-15
Cw1 gp nlf 1.25e-15
Cw2 nlf vss 10fx
Cw3 vdd gp
+ 0.25f $ continued line
Cw4 gp gp 9e-15
Cw5 vdd vss 3e-15
.ends small
