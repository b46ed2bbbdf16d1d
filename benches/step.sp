* Busrill load step, 2 to 10 to 2 mA, each setting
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
vs1    sel1s 0     0
rs1    sel1s sel1  1k
vs0    sel0s 0     0
rs0    sel0s sel0  1k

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
* destroy all before each run: a failed transient then leaves no earlier
* plot behind, so nothing old is written under a new setting's name
set filetype=binary
* supply value from its source, with no operating point to solve for it
let vddval = @vsup[dc]
set vddsel = $&vddval

foreach setting 04 05 06
  * select code
  if $setting = 04
    alter vs1 dc = 0
    alter vs0 dc = 0
  end
  if $setting = 05
    alter vs1 dc = 0
    alter vs0 dc = $vddsel
  end
  if $setting = 06
    alter vs1 dc = $vddsel
    alter vs0 dc = 0
  end

  destroy all
  tran 0.5n 12u 0 1n
  let iload = i(vsense)
  * input error of the pair (fb less the filtered reference) and n1
  let vin_err = v(xdut.fb) - v(xdut.xcore.vrf)
  let n1 = v(xdut.n1)
  write step_{$setting}.raw vout iload vin_err n1
end
.endc
.end
