* =============================================================================
* wrong_width.spice : four fingers, 20 um in all, two of 6 um and two of 4 um
* =============================================================================
.subckt tail vdd bias ntail
X0 ntail bias vdd vdd sg13_lv_pmos w=6u l=1u pre_layout=0
X1 vdd bias ntail vdd sg13_lv_pmos w=4u l=1u pre_layout=0
X2 ntail bias vdd vdd sg13_lv_pmos w=6u l=1u pre_layout=0
X3 vdd bias ntail vdd sg13_lv_pmos w=4u l=1u pre_layout=0
.ends tail
