* =============================================================================
* ng1_four_fingers.sp : one finger in the schematic
* =============================================================================
.subckt tail vdd bias ntail
xtail ntail bias vdd vdd sg13_lv_pmos w=20u l=1u
.ends tail
