* Busrill static output error, 0.4 V setting
* =============================================================================
* static.sp : operating point at 2 and 10 mA
* =============================================================================
.include ../circuits/busrill_open.sp
.include ../circuits/busrill.sp

* supply and inputs
vsup   vdd   0     {vdd}
vrsrc  vrs   0     0.3
rref   vrs   vref  10k
iib    0     ibias 10u
ven    ens   0     {vdd}
ren    ens   en    1k
rs1    sel1  0     1k
rs0    sel0  0     1k

xdut   vdd 0 vref ibias en sel1 sel0 vout busrill

* load and driver capacitance
iload  vout  0     2m
cdrv   vout  0     600f

.control
set num_threads=1
* destroy all before each analysis: a failed analysis then leaves no earlier
* plot behind, so nothing old is written or printed under a new case's name

* 2 mA
destroy all
op
let err = 1000 * (v(vout) - 0.4)
set err2 = $&err
echo "verr_mv = $err2"
echo "n1_2ma_v = $&v(xdut.n1)"
echo "vg_2ma_v = $&v(xdut.vg)"

* 10 mA
alter iload dc = 10m
destroy all
op
let err = 1000 * (v(vout) - 0.4)
set err10 = $&err
echo "verr_mv = $err10"
echo "n1_10ma_v = $&v(xdut.n1)"
echo "vg_10ma_v = $&v(xdut.vg)"

* larger of the two, with its sign
let worst = $err2
if abs($err10) > abs($err2)
  let worst = $err10
end
echo "verr_worst_mv = $&worst"
.endc
.end
