* Busrill input pair offset and DC gain, 20 uA tail
* =============================================================================
* pair_dc.sp : input offset and gain with n1 held by a slow servo
* =============================================================================
.include ../circuits/pair.sp

* supply and bias diode, a copy of the one in bias
vsup   vdd   0     {vdd}
xdp    vbp   vbp   vdd vdd sg13_lv_pmos w=10u l=1u
ibp    vbp   0     10u

xdut   vdd 0 vbp inm inp n1 pair

* inputs at 0.3 V, as the reference and the tap see them
vcm    inm   0     0.3
bsum   nsum  0     v = v(inm) + 0.05 * tanh(v(nsv) / 0.05)
vin    inp   nsum  dc 0 ac 1

* servo
* Holds n1 at nd, where the mirror balances. 1 uS into 1 F puts its crossover
* near 20 uHz, so it plays no part at 1 Hz. The input step is clamped to
* 50 mV by tanh because an unclamped servo let the hot operating point settle
* with the input at hundreds of volts.
gsv    nsv   0     n1 xdut.nd 1u
csv    nsv   0     1
rsv    nsv   0     1e12
.nodeset v(nsv)=0

* buffer input gate
cload  n1    0     50f

.control
set num_threads=1
destroy all
op
let offset = 1000 * (v(inp) - v(inm))
echo "offset_mv = $&offset"
echo "n1_v = $&v(n1)"
let supply = -1e6 * vsup#branch - 10
echo "supply_ua = $&supply"

destroy all
ac lin 1 1 1
let gain = db(mag(v(n1)))
echo "gain_db = $&gain"
.endc
.end
