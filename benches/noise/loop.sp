* Busrill main loop gain for the noise model
* =============================================================================
* loop.sp : Tian probe at the main loop break
* =============================================================================
* run.py writes the kit's models, the circuits and iload in after the title.
* The probe is that of the loop testbench (vpr from pb to pa, ipr into pb)
* with the buffer and Miller loops closed, swept over the noise band.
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

xdut   vdd 0 vref ibias en sel1 sel0 vout pa pb vg vg n1 n1 busrill_open

* probe
vpr    pb    pa    dc 0 ac 0
ipr    0     pb    dc 0 ac 0

* load and driver capacitance
vset   iset  0     {iload}
bload  vout  0     i = v(iset) * tanh(v(vout) / 0.02)
cdrv   vout  0     600f

.save v(vout) v(pa) v(pb) i(vpr)

.control
set num_threads=1
set filetype=binary
destroy all
op
write op.raw v(vout)

* run 1: voltage injection
alter vpr ac = 1
alter ipr ac = 0
destroy all
ac dec 20 10 100meg
let ipr = i(vpr)
write loop_v.raw v(pa) v(pb) ipr

* run 2: current injection
alter vpr ac = 0
alter ipr ac = 1
destroy all
ac dec 20 10 100meg
let ipr = i(vpr)
write loop_i.raw v(pa) v(pb) ipr
.endc
.end
