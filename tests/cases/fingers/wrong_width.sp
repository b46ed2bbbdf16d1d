* =============================================================================
* wrong_width.sp : four fingers of 5 um
* =============================================================================
.subckt tail vdd bias ntail
xtail ntail bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
.ends tail
