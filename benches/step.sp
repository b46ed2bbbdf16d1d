* Busrill load step, 2 to 10 to 2 mA, 0.4 V setting
* =============================================================================
* step.sp : ideal sink with 100 ns edges while regulating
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

* load step and driver capacitance
* The sink is ideal because the regulator is already up at t = 0.
cdrv   vout  0     600f
vsense vout  nload 0
iload  nload 0     pwl(0 2m 2u 2m 2.1u 10m 7u 10m 7.1u 2m 12u 2m)

* fb and n1 are top-cell nets of busrill, vrf the filtered reference of busrill_open
.save v(vout) i(vsense) v(xdut.fb) v(xdut.xcore.vrf) v(xdut.n1)

.control
set num_threads=1
set filetype=binary
tran 0.5n 12u 0 1n
let iload = i(vsense)
* input error of the pair (fb less the filtered reference) and n1
let vin_err = v(xdut.fb) - v(xdut.xcore.vrf)
let n1 = v(xdut.n1)
write step.raw vout iload vin_err n1
.endc
.end
