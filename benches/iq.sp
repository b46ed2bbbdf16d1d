* Busrill quiescent current at each setting, 2 and 10 mA
* =============================================================================
* iq.sp : supply current less load, with each block's share
* =============================================================================
.include ../circuits/busrill_open.sp
.include ../circuits/busrill.sp

* -----------------------------------------------------------------------------
* Top cell
* -----------------------------------------------------------------------------
* supply and inputs
vsup   vdd   0     {vdd}
vrsrc  vrs   0     0.3
rref   vrs   vref  10k
iib    0     ibs   10u
vib    ibs   ibias 0
ven    ens   0     pwl(0 0 0.5u 0 0.501u {vdd})
ren    ens   en    1k
vs1    sel1s 0     0
rs1    sel1s sel1  1k
vs0    sel0s 0     0
rs0    sel0s sel0  1k

xdut   vdd 0 vref ibias en sel1 sel0 vout busrill

* load through a sense source, and driver capacitance
vload  vout  nload 0
rload  nload 0     200
cdrv   vout  0     600f

* -----------------------------------------------------------------------------
* Split copy, same sources through its own resistors
* -----------------------------------------------------------------------------
* The wiring and its branch sources come from circuits/busrill_open.sp through
* the generated busrill_split.sp (benches/make_split.py), which instantiates
* it on the nets vdd_s, vref_s, ibias_s, en_s, sel1_s, sel0_s and vout_s.
* vdd_s has a source of its own, so vsup feeds the top cell alone.
.include busrill_split.sp

vsup_s  vdd_s 0       {vdd}
rref_s  vrs   vref_s  10k
iib_s   0     ibs_s   10u
vib_s   ibs_s ibias_s 0
ren_s   ens   en_s    1k
rs1_s   sel1s sel1_s  1k
rs0_s   sel0s sel0_s  1k

vload_s vout_s nload_s 0
rload_s nload_s 0   200
cdrv_s  vout_s 0   600f

.save v(vout) v(vout_s) i(vsup) i(vib) i(vib_s) i(vload) i(vload_s)

.control
set num_threads=1
* destroy all before each analysis: a failed analysis then leaves no earlier
* plot behind, so nothing old is written or printed under a new case's name.
* busrill.post.iq reads every case's file and fails on any that is missing.
set filetype=binary
let vddval = @vsup[dc]
set vddsel = $&vddval

foreach setting 04 05 06
  * select code and loads
  if $setting = 04
    alter vs1 dc = 0
    alter vs0 dc = 0
    set rlo = 200
    set rhi = 40
  end
  if $setting = 05
    alter vs1 dc = 0
    alter vs0 dc = $vddsel
    set rlo = 250
    set rhi = 50
  end
  if $setting = 06
    alter vs1 dc = $vddsel
    alter vs0 dc = 0
    set rlo = 300
    set rhi = 60
  end

  foreach load 2ma 10ma
    strcmp light $load 2ma
    if $light = 0
      set rval = $rlo
    else
      set rval = $rhi
    end
    alter rload = $rval
    alter rload_s = $rval

    * enabled at 0.5 us, kept from 30 us on; the post script averages the
    * last microsecond and checks the drift against the first
    destroy all
    tran 2n 40u 30u 20n
    write iq_{$setting}_{$load}.raw
  end
end
.endc
.end
