* Busrill ringing above 50 MHz after small load steps at 2 and 10 mA
* =============================================================================
* ring.sp : 1 ns load edges, trapezoidal integration at 0.1 ns
* =============================================================================
.include ../circuits/busrill_open.sp
.include ../circuits/busrill.sp

* Gear adds numerical damping that can hide a weakly damped oscillation, so
* this deck alone overrides the configuration's method=gear.
.options method=trap

* supply and inputs, 0.4 V setting
vsup   vdd   0     {vdd}
vrsrc  vrs   0     0.3
rref   vrs   vref  10k
iib    0     ibias 10u
ven    ens   0     {vdd}
ren    ens   en    1k
rs1    sel1  0     1k
rs0    sel0  0     1k

xdut   vdd 0 vref ibias en sel1 sel0 vout busrill

* load: a fixed sink and a step of a fifth of it, with 1 ns edges
cdrv   vout  0     600f
vsense vout  nload 0
iload  nload 0     dc 2m
istep  nload 0     pulse(0 0.4m 0.3u 1n 1n 0.7u 10u)

.save v(vout) i(vsense)

.control
set num_threads=1
set filetype=binary
* the method again at run time, in case an earlier option line is read last
option method=trap

* 2 mA: up by a fifth, then back; 10 mA: down by a fifth, then back
foreach load 2ma 10ma
  strcmp light $load 2ma
  if $light = 0
    alter iload dc = 2m
    alter @istep[pulse] = [ 0 0.4m 0.3u 1n 1n 0.7u 10u ]
  else
    alter iload dc = 10m
    alter @istep[pulse] = [ 0 -2m 0.3u 1n 1n 0.7u 10u ]
  end
  * destroy all first: a failed run leaves no earlier plot to write
  destroy all
  tran 0.1n 1.7u 0 0.1n
  let iload = i(vsense)
  write ring_{$load}.raw vout iload
end
.endc
.end
