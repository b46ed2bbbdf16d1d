* Busrill class-AB buffer DC gain at the pass device's 2 and 10 mA points
* =============================================================================
* buffer_dc.sp : buffer gain from n1 to vg between the two loads
* =============================================================================
.include ../circuits/buffer.sp
.include ../circuits/pass.sp

* supply and bias diode, a copy of the one in bias
vsup   vdd   0     {vdd}
xdp    vbp   vbp   vdd vdd sg13_lv_pmos w=10u l=1u
ibp    vbp   0     10u
vbn    vbn   0     0.5

* enabled, local loop closed as in the regulator
venb   enb   0     0
xdut   vdd 0 vbn vbp enb in vg vg buffer

* pass device with its drain held at the 0.4 V setting
xpass  vdd vg vout pass
vout   vout  0     0.4

* servo
* Sets in so that the pass device carries iset. The operating point sees
* only the integrator's DC gain, so the two loads are met exactly.
iset   0     nset  2m
rset   nset  0     1
hsv    nerr  0     vout 1
gsv    0     nsv   nerr nset 1u
csv    nsv   0     1
rsv    nsv   0     1e12
bin    in    0     v = 0.55 + 0.5 * tanh(v(nsv) / 0.5)
.nodeset v(nsv)=0

.control
set num_threads=1
* The gain is printed only where the servo met both loads within 1 %. A
* servo on its clamp leaves the load short, and its gain would be read at
* the wrong point.
set servo_ok = 1

destroy all
op
set n1_2ma = $&v(in)
set vg_2ma = $&v(vg)
let load = 1000 * i(vout)
echo "load_2ma_ma = $&load"
echo "n1_2ma_v = $n1_2ma"
echo "vg_2ma_v = $vg_2ma"
if abs(load - 2) > 0.02
  echo "error: the servo did not reach 2 mA"
  set servo_ok = 0
end

destroy all
alter iset dc = 10m
op
let load = 1000 * i(vout)
echo "load_10ma_ma = $&load"
echo "n1_10ma_v = $&v(in)"
echo "vg_10ma_v = $&v(vg)"
if abs(load - 10) > 0.1
  echo "error: the servo did not reach 10 mA"
  set servo_ok = 0
end
if $servo_ok = 1
  let gain = ($vg_2ma - v(vg)) / ($n1_2ma - v(in))
  echo "gain = $&gain"
end
.endc
.end
