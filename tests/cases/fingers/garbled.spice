* =============================================================================
* garbled.spice : a device line the check cannot read
* =============================================================================
.subckt tail vdd bias ntail
X0 ntail bias vdd vdd sg13_lv_pmos w=5u l=1u pre_layout=0
X1 ntail bias vdd vdd sg13_lv_pmos w=5x l=1u pre_layout=0
.ends tail
