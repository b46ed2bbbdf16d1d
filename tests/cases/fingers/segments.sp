* =============================================================================
* segments.sp : one long rhigh and a tapped rppd string
* =============================================================================
.subckt string vdd vss tg vbp top tap
xrtg tg vbp vss rhigh w=0.5u l=368u
xr1  vss t1  vss rppd w=2u l=7.4u
xr2  t1  tap vss rppd w=2u l=7.4u
xr3  tap t3  vss rppd w=2u l=7.4u
xr4  t3  top vss rppd w=2u l=7.4u
xs   tap vdd t3 vss sg13_lv_nmos w=1u l=0.13u
.ends string
