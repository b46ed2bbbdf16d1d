* =============================================================================
* rfilt.sp : reference filter and soft start at the pair input
* =============================================================================
.subckt rfilt vref vrf vss enb

* 170 kOhm with the 4 pF below gives a 0.7 us reference ramp from enable,
* which the loop follows without overshoot. The pair input draws no current,
* so the resistor adds no error.
xr   vref vrf vss rhigh w=0.5u l=61u
xc   vrf vss cap_cmim w=51.6u l=51.6u

* disabled: reference node to vss
xoff vrf enb vss vss sg13_lv_nmos w=1u l=0.13u

* wiring estimate
cw   vrf vss 5f
.ends rfilt
