* =============================================================================
* foreign.spice : an element that is neither a kit device nor parasitic
* =============================================================================
.subckt tail vdd bias ntail
X0 ntail bias vdd vdd sg13_lv_pmos w=5u l=1u pre_layout=0
M1 ntail bias vdd vdd pmos w=5u l=1u
.ends tail
