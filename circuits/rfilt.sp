* =============================================================================
* rfilt.sp : reference filter and soft start at the pair input
* =============================================================================
.subckt rfilt vref vrf vss enb

* 170 kOhm with the 4 pF below gives a 0.7 us reference ramp from enable,
* which the loop follows without overshoot. The pair input draws no current,
* so the resistor adds no error. 122 squares of rhigh at 0.5 um width.
xr   vref vrf vss rhigh w=0.5u l=61u
* 4 pF (2660 um2 of cmim) holds the pair's reference gate at ac ground above
* a few hundred kHz, so the 10 kOhm source and the supply coupling of the
* reference stay out of the loops (DR-4)
xc   vrf vss cap_cmim w=51.6u l=51.6u

* disabled: reference node to vss. 1 um at minimum length is 0.7 to 1.1 kOhm
* on (tt, 1.2 V to ss, 125 C, 1.08 V), so the 4 pF empties with a 3 to 5 ns
* time constant, and it adds little capacitance to vrf
xoff vrf enb vss vss sg13_lv_nmos w=1u l=0.13u

* wiring estimate
cw   vrf vss 5f
.ends rfilt
