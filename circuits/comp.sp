* =============================================================================
* comp.sp : Miller capacitor segments with nulling resistor
* =============================================================================
* Cc follows the divider ratio (15:12:10). The 0.6 V segment is always in and
* the other two add to it, because an NMOS switch gated at 1.08 V cannot pass
* 0.6 V at ss_cold.
.subckt comp vout vss cc s04 s05

* nulling resistor
* 0.8 kOhm keeps its pole with the n1 capacitance above 400 MHz, where it
* cannot eat the Miller loop's margin
xrz   vout nrz vss rsil w=0.5u l=58u

* base segment, 0.86 pF
xc06  cc  nrz cap_cmim w=24u l=24u

* added at 0.5 V and 0.4 V, 0.17 pF
* 8 um keeps the switch under 3 kOhm with 0.58 V of gate drive at ss_cold
xs05a nrz s05 c05 vss sg13_lv_nmos w=8u l=0.13u
xs05b nrz s04 c05 vss sg13_lv_nmos w=8u l=0.13u
xc05  cc  c05 cap_cmim w=10.6u l=10.6u

* added at 0.4 V, 0.25 pF
xs04  nrz s04 c04 vss sg13_lv_nmos w=8u l=0.13u
xc04  cc  c04 cap_cmim w=12.9u l=12.9u

* n1 capacitance, 0.22 pF
* With Cc it sets the Miller crossover. 0.22 pF balances the main margin at
* 0.6 V, 2 mA against the Miller margin at 0.4 V, 10 mA. It sits on cc, which
* busrill ties to n1.
xc1   cc  vss cap_cmim w=12u l=12u

* wiring estimate
cwr   nrz vss 5f
.ends comp
