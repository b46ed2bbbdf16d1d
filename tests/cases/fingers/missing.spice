* =============================================================================
* missing.spice : the output device left out
* =============================================================================
.subckt mirror vss in out
X0 in in vss vss sg13_lv_nmos w=1u l=2u pre_layout=0
X1 vss in in vss sg13_lv_nmos w=1u l=2u pre_layout=0
.ends mirror
