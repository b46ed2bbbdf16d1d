* Busrill supply rejection at 10 mA
* =============================================================================
* psrr.sp : supply gain closed and open, main loop gain
* =============================================================================
.include ../circuits/busrill_open.sp

* supply and inputs
vsup   vdd   0     dc {vdd} ac 0
vrsrc  vrs   0     0.3
rref   vrs   vref  10k
iib    0     ibias 10u
ven    ens   0     {vdd}
ren    ens   en    1k
vs1    sel1s 0     0
rs1    sel1s sel1  1k
vs0    sel0s 0     0
rs0    sel0s sel0  1k

* buffer and Miller loops closed, main loop probed
xdut   vdd 0 vref ibias en sel1 sel0 vout fb_tap fb_in vg vg n1 n1 busrill_open

* 10 mA sink, fading to zero at 0 V as a driver does
bload  vout  0     i = 10m * tanh(v(vout) / 0.02)
cdrv   vout  0     600f

* main loop probe
* lo and co leave the loop closed (1 fH, 1 aF) or open for AC only (1 MH, 1 F)
vpr    pb    mid   dc 0 ac 0
lo     mid   fb_tap 1e-15
co     pb    0     1e-18
ipr    0     pb    dc 0 ac 0
rw     pb    fb_in 1m

.control
set num_threads=1
* destroy all before each analysis: a failed analysis then leaves no earlier
* plot behind, so nothing old is written or printed under a new case's name
set filetype=binary
op
let vddval = v(vdd)
set vddsel = $&vddval

foreach setting 04 05 06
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

  * operating point of the setting, read by the post script as vout_op_pct
  alter lo = 1e-15
  alter co = 1e-18
  alter vsup ac = 0
  destroy all
  op
  write psrr_{$setting}_op.raw v(vout)

  * closed loop, ripple on vdd
  alter vsup ac = 1
  destroy all
  ac dec 20 1k 1g
  let vdd = v(vdd)
  let vout = v(vout)
  write psrr_{$setting}_closed.raw vout vdd

  * main loop open for AC; vg is the pass gate, read as vg_track_1mhz
  alter lo = 1e6
  alter co = 1
  destroy all
  ac dec 20 1k 1g
  let vdd = v(vdd)
  let vout = v(vout)
  let vg = v(vg)
  write psrr_{$setting}_open.raw vout vdd vg

  * loop gain, double injection with the supply quiet
  alter lo = 1e-15
  alter co = 1e-18
  alter vsup ac = 0
  alter vpr ac = 1
  destroy all
  ac dec 20 1k 10g
  let pa = v(mid)
  let pb = v(pb)
  let ipr = i(vpr)
  write psrr_{$setting}_v.raw pa pb ipr

  alter vpr ac = 0
  alter ipr ac = 1
  destroy all
  ac dec 20 1k 10g
  let pa = v(mid)
  let pb = v(pb)
  let ipr = i(vpr)
  write psrr_{$setting}_i.raw pa pb ipr
  alter ipr ac = 0
end
.endc
.end
