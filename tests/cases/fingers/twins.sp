* =============================================================================
* twins.sp : two devices on the same nets, equal
* =============================================================================
.subckt twins vss g d
xa d g vss vss sg13_lv_nmos w=4u l=1u ng=2
xb d g vss vss sg13_lv_nmos w=4u l=1u ng=2
.ends twins
