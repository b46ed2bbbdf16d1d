* Busrill first-stage pair alone: input offset from mismatch
* =============================================================================
* pair_offset.sp : the pair and its bias, n1 servoed to the buffer's level
* =============================================================================
* fb is servoed until n1 sits near 0.4 V, about where the buffer's input holds
* it, so fb less the 0.3 V reference is the pair's input offset. The pair's
* gain (near 70 dB) makes the n1 level worth microvolts only.
* Devices read for the gm weight of the mirror: the input (xinp) and the
* mirror diode's bottom (xdio), by instance name in circuits/pair.sp.

* supply, bias input and enable (enb low)
vsup   vdd   0     {vdd}
iib    0     ibias 10u
venb   enb   0     0
xbias  vdd 0 ibias enb vbn vbp bias

* pair: ports vdd vss vbp inm inp n1, the reference on inm as in busrill_open
vrf    vrf   0     0.3
xpair  vdd 0 vbp vrf fb n1 pair

* servo, bounded to 0.3 V +- 0.1 V: an unbounded gain let the operating point
* run away to fb at hundreds of volts with n1 at vss
bfb    fb    0     v = 0.3 + 0.1 * tanh(100 * (0.4 - v(n1)))
.nodeset v(fb)=0.3 v(n1)=0.4

.control
set num_threads=1
op
let offset = 1000 * (v(fb) - v(vrf))
let gmp = @n.xpair.xinp.nsg13_lv_pmos[gm]
let gmn = @n.xpair.xdio.nsg13_lv_nmos[gm]
let ratio = gmn / gmp
echo "pair_offset_mv = $&offset"
echo "pair_n1_v = $&v(n1)"
echo "gm_ratio = $&ratio"
.endc
.end
