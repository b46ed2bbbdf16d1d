* =============================================================================
* dummy.spice : the pair between dummies on ntail and on vdd
* =============================================================================
.subckt pair vdd ntail inp inm dp dm
X0 ntail ntail ntail ntail sg13_lv_pmos w=5u l=1.25u pre_layout=0
X1 dp inp ntail ntail sg13_lv_pmos w=5u l=1.25u pre_layout=0
X2 ntail inm dm ntail sg13_lv_pmos w=5u l=1.25u pre_layout=0
X3 dm inm ntail ntail sg13_lv_pmos w=5u l=1.25u pre_layout=0
X4 ntail inp dp ntail sg13_lv_pmos w=5u l=1.25u pre_layout=0
X5 ntail ntail ntail ntail sg13_lv_pmos w=5u l=1.25u pre_layout=0
X6 vdd vdd vdd vdd sg13_lv_pmos w=5u l=1u pre_layout=0
X7 vdd vdd vdd ntail sg13_lv_pmos w=5u l=1.25u pre_layout=0
.ends pair
