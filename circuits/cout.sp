* =============================================================================
* cout.sp : 100 pF output capacitor in cap_cmim units
* =============================================================================
.subckt cout vout vss

* strap resistance
* four rows of four units, each row fed from one end of the vout strap
rw0   vout row0 0.4
rw1   vout row1 0.4
rw2   vout row2 0.4
rw3   vout row3 0.4

* 16 units of 64.5 um square, 6.25 pF each
xc00  row0 vss cap_cmim w=64.5u l=64.5u
xc01  row0 vss cap_cmim w=64.5u l=64.5u
xc02  row0 vss cap_cmim w=64.5u l=64.5u
xc03  row0 vss cap_cmim w=64.5u l=64.5u
xc10  row1 vss cap_cmim w=64.5u l=64.5u
xc11  row1 vss cap_cmim w=64.5u l=64.5u
xc12  row1 vss cap_cmim w=64.5u l=64.5u
xc13  row1 vss cap_cmim w=64.5u l=64.5u
xc20  row2 vss cap_cmim w=64.5u l=64.5u
xc21  row2 vss cap_cmim w=64.5u l=64.5u
xc22  row2 vss cap_cmim w=64.5u l=64.5u
xc23  row2 vss cap_cmim w=64.5u l=64.5u
xc30  row3 vss cap_cmim w=64.5u l=64.5u
xc31  row3 vss cap_cmim w=64.5u l=64.5u
xc32  row3 vss cap_cmim w=64.5u l=64.5u
xc33  row3 vss cap_cmim w=64.5u l=64.5u
.ends cout
