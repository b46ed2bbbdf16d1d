* Busrill static output error, 0.4 V setting
* =============================================================================
* static.sp : operating point at 2 and 10 mA
* =============================================================================
* The buffer input stage's saturation margin is read on replicas of xgm and
* xtop whose terminals follow the buffer's nodes through ideal sources, so
* that it reads the same on the schematic and on the extracted buffer, whose
* devices lose their instance names.
.include ../circuits/busrill_open.sp
.include ../circuits/busrill.sp

* 100 GOhm from every node to ground. With the redrawn pair and divider the
* 10 mA point at ss_cold, -40 C, 1.08 and 1.2 V failed gmin and source
* stepping with 1 TOhm and fell back to a transient operating point 0.28 mV
* off the true one. 100 GOhm lets source stepping finish there and moves the
* output by under 10 uV.
.option rshunt=1e11

* Loop nodes started near the regulated point. At ss_cold, -40 C, 1.08 and
* 1.2 V the 10 mA point still converges only by source stepping, after gmin
* stepping fails, but not by the transient fallback.
.nodeset v(vout)=0.4 v(xdut.fb)=0.3 v(xdut.n1)=0.47 v(xdut.vg)={vdd-0.7}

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

* input stage replicas, sized as xgm and xtop in circuits/buffer.sp
* (tests/test_static_replicas.py holds them to it)
bgp    hgp    0    v = v(xdut.xcore.xbuf.gp)
bn1    hn1    0    v = v(xdut.n1)
btg    htg    0    v = v(xdut.xcore.xbuf.tg)
xhgm   hgp    hn1  0   0   sg13_lv_nmos w=1.2u l=3u
xhtop  hgp    htg  vdd vdd sg13_lv_pmos w=2u   l=1u ng=2

.control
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
  let hr_xgm = @n.xhgm.nsg13_lv_nmos[vsat]
  let hr_xtop = @n.xhtop.nsg13_lv_pmos[vsat]
  write static_{$load}.raw
end
.endc
.end
