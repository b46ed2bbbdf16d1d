* Busrill loop gain of the main, buffer and Miller loops
* =============================================================================
* loop.sp : double-injection probes at each open port pair
* =============================================================================
.include ../circuits/busrill_open.sp

* 1 TOhm from every node to ground, and fb started at the reference. Without
* them, at ss_cold with the extracted buffer, gmin and source stepping both
* failed for some AC analyses, whose operating point then fell back to a
* transient one that did not regulate.
.option rshunt=1e12
.nodeset v(fb_tap)=0.3 v(fb_in)=0.3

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

xdut   vdd 0 vref ibias en sel1 sel0 vout fb_tap fb_in vg fbk cc n1 busrill_open

* load and driver capacitance
* The sink is ideal above 0.1 V, which keeps the pass stage's gain highest,
* and fades to zero at 0 V as a driver does, so every operating point converges.
vset   iset  0     2m
bload  vout  0     i = v(iset) * tanh(v(vout) / 0.02)
cdrv   vout  0     600f

* probes
* Each break is probe, then an inductor and a capacitor that leave it closed
* (1 fH, 1 aF) or open for AC only (1 MH, 1 F) with the operating point kept.
vpr_main   pb_main   mid_main    dc 0 ac 0
lo_main    mid_main  fb_tap      1e-15
co_main    pb_main   0           1e-18
ipr_main   0         pb_main     dc 0 ac 0
rw_main    pb_main   fb_in       1m

vpr_buffer pb_buffer mid_buffer  dc 0 ac 0
lo_buffer  mid_buffer vg         1e-15
co_buffer  pb_buffer 0           1e-18
ipr_buffer 0         pb_buffer   dc 0 ac 0
rw_buffer  pb_buffer fbk         1m

vpr_miller pb_miller mid_miller  dc 0 ac 0
lo_miller  mid_miller cc         1e-15
co_miller  pb_miller 0           1e-18
ipr_miller 0         pb_miller   dc 0 ac 0
rw_miller  pb_miller n1          1m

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

  foreach load 2ma 10ma
    strcmp light $load 2ma
    if $light = 0
      alter vset dc = 2m
    else
      alter vset dc = 10m
    end

    foreach loop main buffer miller
      * closed everywhere, then open the outer loops for AC
      alter lo_main = 1e-15
      alter co_main = 1e-18
      alter lo_miller = 1e-15
      alter co_miller = 1e-18
      * ngspice's if compares numbers only, so names go through strcmp
      strcmp isbuffer $loop buffer
      strcmp ismiller $loop miller
      if $isbuffer = 0
        alter lo_main = 1e6
        alter co_main = 1
        alter lo_miller = 1e6
        alter co_miller = 1
      end
      if $ismiller = 0
        alter lo_main = 1e6
        alter co_main = 1
      end

      * operating point of this loop's two AC runs, checked by busrill.post.loop.
      * Each ac then solves its own again, and vout there is read back from the
      * pass device's vds and written with its sweep.
      destroy all
      op
      write op_{$loop}_{$setting}_{$load}.raw v(vout)

      * run 1: voltage injection
      alter vpr_{$loop} ac = 1
      alter ipr_{$loop} ac = 0
      destroy all
      ac dec 20 1k 10g
      let pa = v(mid_{$loop})
      let pb = v(pb_{$loop})
      let ipr = i(vpr_{$loop})
      let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xpass.xp.nsg13_lv_pmos[vds]
      write loop_{$loop}_{$setting}_{$load}_v.raw pa pb ipr op_vout

      * run 2: current injection
      alter vpr_{$loop} ac = 0
      alter ipr_{$loop} ac = 1
      destroy all
      ac dec 20 1k 10g
      let pa = v(mid_{$loop})
      let pb = v(pb_{$loop})
      let ipr = i(vpr_{$loop})
      let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xpass.xp.nsg13_lv_pmos[vds]
      write loop_{$loop}_{$setting}_{$load}_i.raw pa pb ipr op_vout
      alter ipr_{$loop} ac = 0
    end
  end
end
.endc
.end
