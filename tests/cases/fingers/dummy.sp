* =============================================================================
* dummy.sp : pair on a tail, dummies left out
* =============================================================================
.subckt pair vdd ntail inp inm dp dm
xinp dp inp ntail ntail sg13_lv_pmos w=10u l=1.25u ng=2
xinm dm inm ntail ntail sg13_lv_pmos w=10u l=1.25u ng=2
.ends pair
