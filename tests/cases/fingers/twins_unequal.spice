* =============================================================================
* twins_unequal.spice : four fingers of 2.5 um, 10 um in all
* =============================================================================
.subckt twins vss g d
X0 d g vss vss sg13_lv_nmos w=2.5u l=1u pre_layout=0
X1 vss g d vss sg13_lv_nmos w=2.5u l=1u pre_layout=0
X2 d g vss vss sg13_lv_nmos w=2.5u l=1u pre_layout=0
X3 vss g d vss sg13_lv_nmos w=2.5u l=1u pre_layout=0
.ends twins
