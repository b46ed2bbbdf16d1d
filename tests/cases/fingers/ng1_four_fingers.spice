* =============================================================================
* ng1_four_fingers.spice : the same 20 um drawn in four fingers
* =============================================================================
.subckt tail vdd bias ntail
X0 ntail bias vdd vdd sg13_lv_pmos w=5u l=1u pre_layout=0
X1 vdd bias ntail vdd sg13_lv_pmos w=5u l=1u pre_layout=0
X2 ntail bias vdd vdd sg13_lv_pmos w=5u l=1u pre_layout=0
X3 vdd bias ntail vdd sg13_lv_pmos w=5u l=1u pre_layout=0
.ends tail
