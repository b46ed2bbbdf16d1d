* Busrill start-up from enable, each select code at 2 and 10 mA
* =============================================================================
* function.sp : enable, disable and re-enable transients
* =============================================================================
.include ../circuits/busrill_open.sp
.include ../circuits/busrill.sp

* supply and inputs
vsup   vdd   0     {vdd}
vrsrc  vrs   0     0.3
rref   vrs   vref  10k
iib    0     ibs   10u
vib    ibs   ibias 0
ven    ens   0     pwl(0 0 2u 0 2.001u {vdd} 14u {vdd} 14.001u 0 24u 0 24.001u {vdd})
ren    ens   en    1k
vs1    sel1s 0     0
rs1    sel1s sel1  1k
vs0    sel0s 0     0
rs0    sel0s sel0  1k

xdut   vdd 0 vref ibias en sel1 sel0 vout busrill

* load through a sense source, and driver capacitance
* Resistive on purpose: an ideal sink would pull vout below vss through the
* tap switch junction while the regulator is off.
vload  vout  nload 0
rload  nload 0     200
cdrv   vout  0     600f

.save v(vout) v(en) i(vsup) i(vload) i(vib)

.control
set num_threads=1
* destroy all before each analysis: a failed analysis then leaves no earlier
* plot behind, so nothing old is written or printed under a new case's name
set filetype=binary
* trtol 0.5 and the 20 ns step cap keep the time step short through the
* enable edges, so that a start-up peak some tens of ns wide is sampled
* rather than stepped over (the default trtol is 7).
option trtol=0.5
let vddval = @vsup[dc]
set vddsel = $&vddval

foreach code 00 01 10 11
  * select pins and loads of the code
  strcmp is00 $code 00
  strcmp is01 $code 01
  strcmp is10 $code 10
  strcmp is11 $code 11
  if $is00 = 0
    alter vs1 dc = 0
    alter vs0 dc = 0
    set rlo = 200
    set rhi = 40
  end
  if $is01 = 0
    alter vs1 dc = 0
    alter vs0 dc = $vddsel
    set rlo = 250
    set rhi = 50
  end
  if $is10 = 0
    alter vs1 dc = $vddsel
    alter vs0 dc = 0
    set rlo = 300
    set rhi = 60
  end
  * code 11 selects 0.4 V
  if $is11 = 0
    alter vs1 dc = $vddsel
    alter vs0 dc = $vddsel
    set rlo = 200
    set rhi = 40
  end

  foreach load 2ma 10ma
    strcmp light $load 2ma
    if $light = 0
      alter rload = $rlo
    else
      alter rload = $rhi
    end

    * starts from the disabled operating point
    destroy all
    tran 2n 36u 0 20n
    write function_{$code}_{$load}.raw v(vout) v(en) i(vsup) i(vload) i(vib)
  end
end
.endc
.end
