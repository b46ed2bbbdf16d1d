* Busrill capacitance at the pass gate vg, each setting at 2 and 10 mA
* =============================================================================
* cvg.sp : AC current into vg with all three loops open for AC
* =============================================================================
* Method: 1 A of AC into vg with the buffer, main and Miller loops open for AC
* (operating point kept), so vg sees only the capacitance on it and the output
* pair's conductance; C = Im(1/v(vg)) / (2 pi f), which leaves the conductance out.
.include ../circuits/busrill_open.sp

* 1 TOhm from every node to ground and fb started at the reference, as in the
* loop testbench. Without them the operating point at ss_cold fell back to a
* transient one, in which the open breaks held fb and vout did not regulate.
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

* load as in the loop bench: ideal above 0.1 V, fading to zero at 0 V
vset   iset  0     2m
bload  vout  0     i = v(iset) * tanh(v(vout) / 0.02)
cdrv   vout  0     600f

* each loop closed at DC through 1 MH and opened for AC; the far side of each
* break is held at AC ground by 1 F
lo_main    fb_tap  pb_main    1e6
co_main    pb_main 0          1
rw_main    pb_main fb_in      1m
lo_buffer  vg      pb_buffer  1e6
co_buffer  pb_buffer 0        1
rw_buffer  pb_buffer fbk      1m
lo_miller  cc      pb_miller  1e6
co_miller  pb_miller 0        1
rw_miller  pb_miller n1       1m

* the probe current into vg
ivg    0     vg    dc 0 ac 1

.control
set num_threads=1
* destroy all before each analysis: a failed analysis then leaves no earlier
* plot behind, so nothing old is written under a new case's name.
* busrill.post.cvg reads every case's file and fails on any that is missing.
set filetype=binary
* supply value from its source, with no operating point to solve for it
let vddval = @vsup[dc]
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
  foreach load 2ma 10ma
    strcmp light $load 2ma
    if $light = 0
      alter vset dc = 2m
    else
      alter vset dc = 10m
    end
    * operating point of the AC run, checked by busrill.post.cvg. The ac
    * solves its own again, and vout there is read back from the pass
    * device's vds and written with its sweep.
    destroy all
    op
    write op_{$setting}_{$load}.raw v(vout)

    destroy all
    ac dec 20 100k 1g
    let vg = v(vg)
    let op_vout = 0 * real(frequency) + $vddsel - @n.xdut.xpass.xp.nsg13_lv_pmos[vds]
    write cvg_{$setting}_{$load}.raw vg op_vout
  end
end
.endc
.end
