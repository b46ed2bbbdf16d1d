* =============================================================================
* match.sp : small amplifier, schematic
* =============================================================================
.subckt amp vdd vss inp inm out bias
xtail tail bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xinp  x    inp  tail vdd sg13_lv_pmos w=10u
+ l=500n ng=2                ; one finger a side of the tail
xinm  out  inm  tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
XM1   x    x    vss  vss SG13_LV_NMOS W=2U L=2U NG=2
xm2   out  x    vss  vss sg13_lv_nmos w = 2u l = 2u ng = 2
xrb   bias vss  vss rhigh w=0.5u l=92u
xc    out  vss  cap_cmim w=10u l=10u
.ends amp
