* =============================================================================
* pair.sp : PMOS-input first stage with NMOS mirror load
* =============================================================================
* inp is the device on the mirror's diode side, so n1 rises with inp.
.subckt pair vdd vss vbp inm inp n1

* tail, 20 uA
* twice the bias diode; 0.15 V of headroom is left at ss_cold with the inputs at 0.3 V
xtail ntail vbp vdd vdd sg13_lv_pmos w=20u l=1u

* input pair
* 20 um2 each keeps the tap pole above 150 MHz; L 1.25 um for ro, W/L 16 near weak inversion
xinp  nd  inp ntail ntail sg13_lv_pmos w=20u l=1.25u
xinm  n1  inm ntail ntail sg13_lv_pmos w=20u l=1.25u

* cascoded mirror load
* The kit's NMOS gives gm/gds near 33 at any length, so the mirror is cascoded
* to reach 40 dB. Low-voltage form: nd is the diode side's top, so n1 balances
* at the bottom devices' Vgs (0.37 V).
* bottom: 18 um2, L 3 um weights its mismatch by about 0.7
xdio  nb1 nd  vss vss sg13_lv_nmos w=6u l=3u
xout  nb2 nd  vss vss sg13_lv_nmos w=6u l=3u
xcd   nd  vcas nb1 vss sg13_lv_nmos w=6u l=1u
xco   n1  vcas nb2 vss sg13_lv_nmos w=6u l=1u

* cascode bias, 2 uA
* W/L of 1/8 puts vcas about 0.15 V above the bottom devices' Vgs
xcsp  vcas vbp vdd vdd sg13_lv_pmos w=2u   l=1u
xcsn  vcas vcas vss vss sg13_lv_nmos w=0.5u l=4u

* n1 capacitance, 0.55 pF
* with Cc it sets the Miller loop's crossover (40 MHz at 10 mA, tt)
xc1   n1  vss cap_cmim w=19.2u l=19.2u
.ends pair
