* Busrill model block run: first-stage pair transfer
* =============================================================================
* pair_sweep.sp : n1 against the tap voltage, reference path in place
* =============================================================================

* supply, bias input and enable
vsup   vdd   0     {vdd}
iib    0     ibias 10u
venb   enb   0     0
xbias  vdd 0 ibias enb vbn vbp bias

* reference through its source resistance and the on-chip filter
vrsrc  vrs   0     0.3
rref   vrs   vref  10k
xrfilt vref vrf 0 enb rfilt

* pair, the tap on the diode-side input as in busrill_open
vtap   fb    0     0.3
xpair  vdd 0 vbp vrf fb n1 pair

.control
set num_threads=1
set filetype=binary

* 20 uV steps over +-20 mV: the pair's 29 to 46 dB takes n1 across its
* whole range within a few mV of the reference
destroy all
dc vtap 0.28 0.32 20u
write pair_sweep.raw v(n1) v(fb) v(vrf)
.endc
.end
