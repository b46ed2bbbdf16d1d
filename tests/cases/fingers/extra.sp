* =============================================================================
* extra.sp : mirror of two devices
* =============================================================================
.subckt mirror vss in out
xdio in  in vss vss sg13_lv_nmos w=2u l=2u ng=2
xout out in vss vss sg13_lv_nmos w=2u l=2u ng=2
.ends mirror
