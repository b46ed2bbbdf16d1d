* Busrill model block run: divider tap ratios
* =============================================================================
* divider_taps.sp : fb over vout and the divider current at each setting
* =============================================================================

* supply for the gate level, output and select gates
vsup   vdd   0     {vdd}
vout   vout  0     0.4
vg04   s04   0     0
vg05   s05   0     0
vg06   s06   0     0
xdiv   vout 0 s04 s05 s06 fb divider

.control
set num_threads=1
set filetype=binary
let supply = @vsup[dc]
set high = $&supply

alter vg04 dc = $high
alter vout dc = 0.4
destroy all
op
write divider_04.raw v(fb) v(vout) i(vout)

alter vg04 dc = 0
alter vg05 dc = $high
alter vout dc = 0.5
destroy all
op
write divider_05.raw v(fb) v(vout) i(vout)

alter vg05 dc = 0
alter vg06 dc = $high
alter vout dc = 0.6
destroy all
op
write divider_06.raw v(fb) v(vout) i(vout)
.endc
.end
