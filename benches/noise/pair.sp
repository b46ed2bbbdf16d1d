* Busrill input-referred noise of the forward path, main loop open for AC
* =============================================================================
* pair.sp : pair, bias, buffer and pass noise referred to fb_in
* =============================================================================
* run.py writes the kit's models, the circuits and iload in after the title.
* The main loop is closed for DC through lo, so every operating point is the
* regulator's own, and open for AC: co holds fb_in at vin from 10 Hz up
* (lo is 63 MOhm there, co 16 mOhm). The buffer and Miller loops are closed,
* so the pair sees its real load at n1. The tap stays loaded by lo only,
* which leaves the divider's noise at vout and none of it at the tap.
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

xdut   vdd 0 vref ibias en sel1 sel0 vout fb_tap fb_in vg vg n1 n1 busrill_open

* main loop break
lo     fb_tap fb_in 1e6
co     fb_in  nin   1
vin    nin    0     dc 0 ac 1

* load and driver capacitance
vset   iset  0     {iload}
bload  vout  0     i = v(iset) * tanh(v(vout) / 0.02)
cdrv   vout  0     600f

* No .save line: with one, ngspice 45 saves no noise vector and stops the
* noise analysis ('no data saved for Noise analysis').

.control
set num_threads=1
set filetype=binary
destroy all
op
write op.raw v(vout)

destroy all
noise v(vout) vin dec 20 10 100meg 1
setplot noise1
write noise.raw
.endc
.end
