* Busrill static output error, 0.4 V setting
* =============================================================================
* static.sp : operating point at 2 and 10 mA
* =============================================================================
* The buffer input stage's devices whose saturation margin is read are listed
* at the top of the .control block (hr_pmos, hr_nmos), by instance name in
* circuits/buffer.sp, so that the list can follow the circuit. For the NMOS
* transconductor input stage it becomes hr_nmos = ( xgm ), hr_pmos = ( xtop ).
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
* buffer input stage: devices of xdut.xcore.xbuf whose vds less vdsat is read
set hr_pmos = ( xtail xin1 xin2 xtop )
set hr_nmos = ( xmo )

set num_threads=1
* destroy all before each analysis: a failed analysis then leaves no earlier
* plot behind, so nothing old is written under a new case's name.
* busrill.post.static reads both cases and fails on any that is missing.
set filetype=binary

foreach load 2ma 10ma
  strcmp light $load 2ma
  if $light = 0
    alter iload dc = 2m
  else
    alter iload dc = 10m
  end
  destroy all
  op
  * PSP103 gives vsat = vds - vdss (the drain saturation voltage), in the
  * device's own polarity, so it is the saturation margin of NMOS and PMOS alike
  foreach dev $hr_pmos
    let hr_{$dev} = @n.xdut.xcore.xbuf.{$dev}.nsg13_lv_pmos[vsat]
  end
  foreach dev $hr_nmos
    let hr_{$dev} = @n.xdut.xcore.xbuf.{$dev}.nsg13_lv_nmos[vsat]
  end
  write static_{$load}.raw
end
.endc
.end
