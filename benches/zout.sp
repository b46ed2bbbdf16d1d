* Busrill closed-loop output impedance at 2 and 10 mA, 0.4 V and 0.6 V
* =============================================================================
* zout.sp : AC current into vout of the closed regulator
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

* 1 TOhm from every node to ground, and fb started at the reference, as in
* the loop testbench. Without them the operating point at ss_cold came from
* ngspice's transient fallback.
.option rshunt=1e12
.nodeset v(xdut.fb)=0.3

* load and driver capacitance
* The sink fades to zero at 0 V as in the loop testbench, so every operating
* point converges. Its conductance at the settings is below 1e-15 S.
vset   iset  0     2m
bload  vout  0     i = v(iset) * tanh(v(vout) / 0.02)
cdrv   vout  0     600f

* 1 A of AC into vout, so v(vout) is the output impedance
iz     0     vout  dc 0 ac 1

.control
set num_threads=1
* destroy all before each analysis: a failed analysis then leaves no earlier
* plot behind, so nothing old is written under a new case's name
set filetype=binary
* supply value from its source, with no operating point to solve for it
let vddval = @vsup[dc]
set vddsel = $&vddval

foreach setting 04 06
  * select code
  if $setting = 04
    alter vs1 dc = 0
    alter vs0 dc = 0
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

    * operating point, checked by busrill.post.zout. The ac solves its own
    * again, and vout there is read back from the pass device's vds.
    destroy all
    op
    write op_{$setting}_{$load}.raw v(vout)

    destroy all
    ac dec 20 1k 1g
    let zout = v(vout)
    let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xcore.xpass.xp.nsg13_lv_pmos[vds]
    write zout_{$setting}_{$load}.raw zout op_vout
  end
end
.endc
.end
