* =============================================================================
* match.spice : small amplifier, in the form the extraction writes
* =============================================================================
.subckt amp vdd vss inp inm out bias
X0 tail bias vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 vdd bias tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 tail bias vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 vdd bias tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 x inp tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X5 tail inp x vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X6 out inm tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X7 tail inm out vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X8 x x vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X9 vss x x vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X10 out x vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X11 vss x out vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1.002u l=2u pre_layout=0
X12 bias net_3_51_46_2 vss rhigh l=46u w=0.5u b=0
X13 net_3_51_46_2 vss vss rhigh l=46u w=0.5u b=0
X14 out vss cap_cmim l=10u w=10u
Cw0 out vss 2.1e-15
Cw1 x tail 0.4e-15
Rfloat0 net_3_51_40_2 0 1e15
.ends amp
