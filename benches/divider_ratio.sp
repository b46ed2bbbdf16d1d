* Busrill divider tap ratios
* =============================================================================
* divider_ratio.sp : fb over vout at each select code
* =============================================================================
.include ../circuits/divider.sp

* supply, output and select gates
vsup   vdd   0     {vdd}
vout   vout  0     0.4
vg04   s04   0     0
vg05   s05   0     0
vg06   s06   0     0

xdut   vout 0 s04 s05 s06 fb divider

* pair input gate
cfb    fb    0     50f

.control
set num_threads=1
* destroy all before each analysis, so a failed one prints nothing stale
let vddval = @vsup[dc]
set vddsel = $&vddval

* 0.4 V, tap 15
alter vg04 dc = $vddsel
destroy all
op
let ratio_04 = v(fb) / v(vout)
let error = 100 * (ratio_04 / 0.75 - 1)
print ratio_04
echo "error_04_pct = $&error"

* 0.5 V, tap 12
alter vg04 dc = 0
alter vg05 dc = $vddsel
alter vout dc = 0.5
destroy all
op
let ratio_05 = v(fb) / v(vout)
let error = 100 * (ratio_05 / 0.6 - 1)
print ratio_05
echo "error_05_pct = $&error"

* 0.6 V, tap 10
alter vg05 dc = 0
alter vg06 dc = $vddsel
alter vout dc = 0.6
destroy all
op
let ratio_06 = v(fb) / v(vout)
let error = 100 * (ratio_06 / 0.5 - 1)
print ratio_06
echo "error_06_pct = $&error"
.endc
.end
