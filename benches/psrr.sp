* Busrill supply rejection at 10 mA
* =============================================================================
* psrr.sp : supply gains, loop gain and pass-stage terms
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

* buffer loop closed, main and Miller loops broken at their port pairs
xdut   vdd 0 vref ibias en sel1 sel0 vout fb_tap fb_in vg vg cc n1 busrill_open

* 10 mA sink, fading to zero at 0 V as a driver does
bload  vout  0     i = 10m * tanh(v(vout) / 0.02)
cdrv   vout  0     600f

* test current into vout, for the Miller loop's output conductance
iout   0     vout  dc 0 ac 0

* breaks
* Each break is an inductor and a capacitor that leave it closed (1 fH, 1 aF)
* or open for AC only (1 MH, 1 F) with the operating point kept. Open, the
* Miller break's 1 F holds n1 at AC ground.
vpr_main   pb_main   mid_main    dc 0 ac 0
lo_main    mid_main  fb_tap      1e-15
co_main    pb_main   0           1e-18
ipr_main   0         pb_main     dc 0 ac 0
rw_main    pb_main   fb_in       1m

lo_miller  cc        pb_miller   1e-15
co_miller  pb_miller 0           1e-18
rw_miller  pb_miller n1          1m

* 100 GOhm from every node to ground, as in the static testbench, and fb
* started at the reference, as in the loop testbench. Without them gmin and
* source stepping failed at ss_cold and ngspice fell back to a transient
* operating point, in which the 1 F of an open break held fb at 0 V and vout
* sat near 1 V. With 1 TOhm the first operating point there still fell back.
.option rshunt=1e11
.nodeset v(fb_tap)=0.3 v(fb_in)=0.3

.control
set num_threads=1
* destroy all before each analysis: a failed analysis then leaves no earlier
* plot behind, so nothing old is written or printed under a new case's name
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

  * operating point, with gm and gds of the pass device
  alter lo_main = 1e-15
  alter co_main = 1e-18
  alter lo_miller = 1e-15
  alter co_miller = 1e-18
  alter vsup ac = 0
  alter iout ac = 0
  destroy all
  op
  let pass_gm = @n.xdut.xpass.xp.nsg13_lv_pmos[gm]
  let pass_gds = @n.xdut.xpass.xp.nsg13_lv_pmos[gds]
  write psrr_{$setting}_op.raw v(vout) pass_gm pass_gds

  * closed loop, ripple on vdd
  alter vsup ac = 1
  destroy all
  ac dec 20 1k 1g
  * Every ac solves its own operating point. The pass device's vds read
  * after it is that point's, so vout there is written with each sweep.
  let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xpass.xp.nsg13_lv_pmos[vds]
  let vdd = v(vdd)
  let vout = v(vout)
  write psrr_{$setting}_closed.raw vout vdd op_vout

  * main loop open, A_s
  alter lo_main = 1e6
  alter co_main = 1
  destroy all
  ac dec 20 1k 1g
  let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xpass.xp.nsg13_lv_pmos[vds]
  let vdd = v(vdd)
  let vout = v(vout)
  write psrr_{$setting}_open.raw vout vdd op_vout

  * main and Miller loops open, the buffer's own supply gain t_b
  alter lo_miller = 1e6
  alter co_miller = 1
  destroy all
  ac dec 20 100k 10meg
  let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xpass.xp.nsg13_lv_pmos[vds]
  let vdd = v(vdd)
  let vg = v(vg)
  write psrr_{$setting}_buffer.raw vg vdd op_vout

  * main loop open, supply quiet, current into vout
  alter lo_miller = 1e-15
  alter co_miller = 1e-18
  alter vsup ac = 0
  alter iout ac = 1
  destroy all
  ac dec 20 100k 10meg
  let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xpass.xp.nsg13_lv_pmos[vds]
  let vdd = v(vdd)
  let vout = v(vout)
  let vg = v(vg)
  write psrr_{$setting}_miller.raw vg vout vdd op_vout

  * loop gain, double injection with the supply quiet
  alter lo_main = 1e-15
  alter co_main = 1e-18
  alter iout ac = 0
  alter vpr_main ac = 1
  destroy all
  ac dec 20 1k 10g
  let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xpass.xp.nsg13_lv_pmos[vds]
  let pa = v(mid_main)
  let pb = v(pb_main)
  let ipr = i(vpr_main)
  write psrr_{$setting}_v.raw pa pb ipr op_vout

  alter vpr_main ac = 0
  alter ipr_main ac = 1
  destroy all
  ac dec 20 1k 10g
  let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xpass.xp.nsg13_lv_pmos[vds]
  let pa = v(mid_main)
  let pb = v(pb_main)
  let ipr = i(vpr_main)
  write psrr_{$setting}_i.raw pa pb ipr op_vout
  alter ipr_main ac = 0
end
.endc
.end
