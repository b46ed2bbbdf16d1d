* Busrill output noise of the closed regulator at the 0.4 V setting
* =============================================================================
* whole.sp : output noise density of the whole regulator
* =============================================================================
* run.py writes the kit's models, the circuits and iload in after the title.
* Same shunts and nodeset as the loop testbench, which the whole circuit's
* operating point needs at some corners.
.option rshunt=1e12
.nodeset v(xdut.fb)=0.3

* supply and inputs
vsup   vdd   0     {vdd}
vrsrc  vrs   0     dc 0.3 ac 1
rref   vrs   vref  10k
iib    0     ibias 10u
ven    ens   0     {vdd}
ren    ens   en    1k
vs1    sel1s 0     0
rs1    sel1s sel1  1k
vs0    sel0s 0     0
rs0    sel0s sel0  1k

xdut   vdd 0 vref ibias en sel1 sel0 vout busrill

* load and driver capacitance
* The behavioural sink makes no noise, as a driver's current is not ours.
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
noise v(vout) vrsrc dec 20 10 100meg 1
setplot noise1
write noise.raw
.endc
.end
