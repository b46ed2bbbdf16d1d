* =============================================================================
* bias.sp : NMOS and PMOS bias mirrors from the 10 uA input
* =============================================================================
.subckt bias vdd vss ibias enb vbn vbp

* enable inverter, near minimum size: it drives only the off switches' gates
xinvp en enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn en enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* input diode, 10 uA, gate through a filter
* W/L of 2 keeps vbn near the first-stage mirror level, so copies track it
xdn   ibias vbn vss vss sg13_lv_nmos w=6u l=3u
* 20 squares of rppd (about 5 kOhm) with 0.6 pF keep pin noise above
* 50 MHz off the bias lines
xrf   ibias vbn vss rppd w=1u l=20u
xcf   vbn   vss cap_cmim w=20u l=20u

* PMOS reference branch: a copy of the input diode, so 10 uA into the PMOS diode
xmn   vbp vbn vss vss sg13_lv_nmos w=6u l=3u
* long and wide so that vdd - vbp stays near 0.45 V and its copies saturate at 0.15 V
xdp   vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u

* disabled: rails off. 1 um at minimum length, because each pulls only a
* gate line of under 1 pF
xoffn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u
xoffp vbp en  vdd vdd sg13_lv_pmos w=1u l=0.13u

* wiring estimate
cwn vbn vss 20f
cwp vbp vdd 20f
.ends bias
