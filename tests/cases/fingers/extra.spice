* =============================================================================
* extra.spice : a third device, on out and vss, that the schematic lacks
* =============================================================================
.subckt mirror vss in out
X0 in in vss vss sg13_lv_nmos w=1u l=2u pre_layout=0
X1 vss in in vss sg13_lv_nmos w=1u l=2u pre_layout=0
X2 out in vss vss sg13_lv_nmos w=1u l=2u pre_layout=0
X3 vss in out vss sg13_lv_nmos w=1u l=2u pre_layout=0
X4 out out vss vss sg13_lv_nmos w=1u l=2u pre_layout=0
.ends mirror
