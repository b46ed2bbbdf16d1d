* =============================================================================
* pair.sp : PMOS-input first stage with NMOS mirror load
* =============================================================================
* inp is the device on the mirror's diode side, so n1 rises with inp.
* ng and w give the drawn fingers: w is the total, w / ng
* the width of each finger. The drawn dummies have gate, source and drain on
* one rail, so LVS drops them and they are left out here.
.subckt pair vdd vss vbp inm inp n1

* tail, 20 uA
* twice the bias diode; 0.15 V of headroom is left at ss_cold with the inputs at 0.3 V
* 4 fingers of 5 um between dummies, the pair's finger width
xtail ntail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* input pair
* 20 um2 each keeps the tap pole above 150 MHz; L 1.25 um for ro, W/L 16 near weak inversion
* 4 fingers of 5 um each, drawn as a cross-coupled quad of two-finger units
* (d d A A B B d d over d d B B A A) with two dummies a side, so both
* devices have the same edge fingers and one centroid
xinp  nd  inp ntail ntail sg13_lv_pmos w=20u l=1.25u ng=4
xinm  n1  inm ntail ntail sg13_lv_pmos w=20u l=1.25u ng=4

* cascoded mirror load
* The kit's NMOS gives gm/gds near 33 at any length, so the mirror is cascoded
* to reach 40 dB. Low-voltage form: nd is the diode side's top, so n1 balances
* at the bottom devices' Vgs (0.37 V).
* bottom: 18 um2, L 3 um weights its mismatch by about 0.7
* 4 fingers of 1.5 um each, A A B B B B A A between dummies for one centroid
xdio  nb1 nd  vss vss sg13_lv_nmos w=6u l=3u ng=4
xout  nb2 nd  vss vss sg13_lv_nmos w=6u l=3u ng=4
* cascodes: 4 fingers of 1.5 um, the bottoms' finger width; xco in one
* diffusion with a two-finger xcd on either side of it
xcd   nd  vcas nb1 vss sg13_lv_nmos w=6u l=1u ng=4
xco   n1  vcas nb2 vss sg13_lv_nmos w=6u l=1u ng=4

* cascode bias, 2 uA
* W/L of 1/8 puts vcas about 0.15 V above the bottom devices' Vgs
* one finger each
xcsp  vcas vbp vdd vdd sg13_lv_pmos w=2u   l=1u ng=1
xcsn  vcas vcas vss vss sg13_lv_nmos w=0.5u l=4u ng=1

.ends pair
