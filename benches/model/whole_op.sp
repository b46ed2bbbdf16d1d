* Busrill model comparison: whole regulator operating point
* =============================================================================
* whole_op.sp : vout at each setting, 2 and 10 mA
* =============================================================================
.include ../../circuits/busrill_open.sp
.include ../../circuits/busrill.sp

* 100 GOhm from every node to ground and the loop nodes started near the
* regulated point, as in the static testbench. With 1 TOhm and no nodesets
* the 10 mA points at ss_cold, -40 C failed gmin and source stepping and
* fell back to a transient operating point 0.29 to 0.53 mV off the model.
* vout is left free, because it differs between the settings.
.option rshunt=1e11
.nodeset v(xdut.fb)=0.3 v(xdut.n1)=0.47 v(xdut.vg)={vdd-0.7}

* supply and inputs
vsup   vdd   0     {vdd}
vrsrc  vrs   0     0.3
rref   vrs   vref  10k
iib    0     ibias 10u
ven    en    0     {vdd}
vs1    sel1  0     0
vs0    sel0  0     0

xdut   vdd 0 vref ibias en sel1 sel0 vout busrill

* load and driver capacitance
iload  vout  0     2m
cdrv   vout  0     600f

.control
set num_threads=1
set filetype=binary
let supply = @vsup[dc]
set high = $&supply

foreach code 04 05 06
  alter vs1 dc = 0
  alter vs0 dc = 0
  strcmp is05 $code 05
  strcmp is06 $code 06
  if $is05 = 0
    alter vs0 dc = $high
  end
  if $is06 = 0
    alter vs1 dc = $high
  end
  foreach load 2ma 10ma
    strcmp light $load 2ma
    if $light = 0
      alter iload dc = 2m
    else
      alter iload dc = 10m
    end
    destroy all
    op
    write whole_{$code}_{$load}.raw v(vout) v(xdut.n1) v(xdut.vg)
  end
end
.endc
.end
