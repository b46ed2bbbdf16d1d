* =============================================================================
* rfilt.sp : reference filter at the pair input
* =============================================================================
.subckt rfilt vref vrf vss

* 3 kOhm rppd in series, 2 um wide like the divider units
xr   vref vrf vss rppd w=2u l=23u
* 4 pF, so the 13 kOhm source corner sits near 3 MHz, far below the loop crossover
xc   vrf vss cap_cmim w=51.6u l=51.6u

* wiring estimate
cw   vrf vss 5f
.ends rfilt
