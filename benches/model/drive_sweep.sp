* Busrill model block run: buffer and pass device drive
* =============================================================================
* drive_sweep.sp : pass current against n1, output held near each setting
* =============================================================================

* supply, bias input and enable
vsup   vdd   0     {vdd}
iib    0     ibias 10u
venb   enb   0     0
xbias  vdd 0 ibias enb vbn vbp bias

* buffer with its local loop closed, pass device into a held output
vn1    n1    0     0.3
xbuf   vdd 0 vbn vbp enb n1 vg vg buffer
xpass  vdd vg vout pass
vout   vout  0     0.4

.control
set num_threads=1
set filetype=binary

* each setting at 15 mV either side, so that the pass device's gds and the
* buffer's level shift are read across any static error
foreach level 0.385 0.415 0.485 0.515 0.585 0.615
  alter vout dc = $level
  destroy all
  dc vn1 0.05 0.9 0.5m
  write drive_{$level}.raw v(vg) i(vout)
end
.endc
.end
