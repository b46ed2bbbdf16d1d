* =============================================================================
* pass.sp : common-source PMOS pass device
* =============================================================================
.subckt pass vdd gate vout

* 350 um at minimum length in 70 fingers of 5 um
* keeps vg near 0.25 V at 10 mA, ss, 1.08 V, 0.6 V out, with under 1 pF on the gate
xp    vout gate vdd vdd sg13_lv_pmos w=350u l=0.13u ng=70

* wiring estimate, drain and source straps
cwg   gate vdd 30f
.ends pass
