* Busrill quiescent current at each setting, 2 and 10 mA
* =============================================================================
* iq.sp : supply current less load, with each block's share
* =============================================================================
.include ../circuits/busrill_open.sp
.include ../circuits/busrill.sp

* -----------------------------------------------------------------------------
* Regulator with split block supplies
* -----------------------------------------------------------------------------
* Wired as busrill_open with its three loop pairs tied (fb, vg, n1). Only the
* vdd pins are split, and the divider is fed through vout_div, so that each
* block's current can be read from its own source.
.subckt busrill_split vdd_ctrl vdd_bias vdd_pair vdd_buffer vdd_pass vss vref ibias
+ en sel1 sel0 vout vout_div

* control and bias
xctrl  vdd_ctrl vss en sel1 sel0 s04 s05 s06 enb    ctrl
xbias  vdd_bias vss ibias enb vbn vbp                bias

* error amplifier
xrfilt vref vrf vss enb                              rfilt
xpair  vdd_pair vss vbp vrf fb n1                    pair

* class-AB buffer and pass device
xbuf   vdd_buffer vss vbn vbp enb n1 vg vg           buffer
xpass  vdd_pass vg vout                              pass

* feedback and compensation
xdiv   vout_div vss s04 s05 s06 fb                   divider
xcomp  vout vss n1 s04 s05                           comp
xcout  vout vss                                      cout

* wiring estimate, long top-level runs
cwvg   vg  vss 30f
cwfb   fb  vss 10f
cwn1   n1  vss 10f
.ends busrill_split

* -----------------------------------------------------------------------------
* Top cell
* -----------------------------------------------------------------------------
* supply and inputs
vsup   vdd   0     {vdd}
vrsrc  vrs   0     0.3
rref   vrs   vref  10k
iib    0     ibs   10u
vib    ibs   ibias 0
ven    ens   0     pwl(0 0 0.5u 0 0.501u {vdd})
ren    ens   en    1k
vs1    sel1s 0     0
rs1    sel1s sel1  1k
vs0    sel0s 0     0
rs0    sel0s sel0  1k

xdut   vdd 0 vref ibias en sel1 sel0 vout busrill

* load and driver capacitance
rload  vout  0     200
cdrv   vout  0     600f

* -----------------------------------------------------------------------------
* Split copy, same sources through its own resistors
* -----------------------------------------------------------------------------
vctrl   vdd_ctrl   0 {vdd}
vbias   vdd_bias   0 {vdd}
vpair   vdd_pair   0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vpass   vdd_pass   0 {vdd}
vdiv    vout_s     vout_div 0

rref_s  vrs   vref_s  10k
iib_s   0     ibias_s 10u
ren_s   ens   en_s    1k
rs1_s   sel1s sel1_s  1k
rs0_s   sel0s sel0_s  1k

xsplit  vdd_ctrl vdd_bias vdd_pair vdd_buffer vdd_pass 0 vref_s ibias_s
+ en_s sel1_s sel0_s vout_s vout_div busrill_split

rload_s vout_s 0   200
cdrv_s  vout_s 0   600f

.save v(vout) v(vout_s) i(vsup) i(vib) i(vctrl) i(vbias) i(vpair) i(vbuffer) i(vpass) i(vdiv)

.control
set num_threads=1
* destroy all before each analysis: a failed analysis then leaves no earlier
* plot behind, so nothing old is written or printed under a new case's name
let vddval = @vsup[dc]
set vddsel = $&vddval

foreach setting 04 05 06
  * select code and loads
  if $setting = 04
    alter vs1 dc = 0
    alter vs0 dc = 0
    set nominal = 0.4
    set rlo = 200
    set rhi = 40
  end
  if $setting = 05
    alter vs1 dc = 0
    alter vs0 dc = $vddsel
    set nominal = 0.5
    set rlo = 250
    set rhi = 50
  end
  if $setting = 06
    alter vs1 dc = $vddsel
    alter vs0 dc = 0
    set nominal = 0.6
    set rlo = 300
    set rhi = 60
  end

  foreach load 2ma 10ma
    strcmp light $load 2ma
    if $light = 0
      set rval = $rlo
    else
      set rval = $rhi
    end
    alter rload = $rval
    alter rload_s = $rval

    * enabled at 0.5 us, kept from 30 us on
    destroy all
    tran 2n 40u 30u 20n
    echo "case s$setting $load"
    let points = length(time)
    let tend = time[points - 1]
    if tend < 39.999e-6
      echo "iq error: the transient stopped at $&tend s"
    else
      unlet points tend
      linearize

      * The class-AB bias settles with a time constant near 3 us. The last
      * microsecond is averaged, and 30 to 31 us is kept to check the drift.
      let late  = time ge 39e-6
      let early = time le 31e-6
      let span  = mean(late)
      let vout_top   = mean(v(vout) * late) / span
      let vout_split = mean(v(vout_s) * late) / span

      * Supply sources report negative current when they deliver it.
      let input    = 1e6 * mean(i(vib) * late) / span
      let iq       = -1e6 * (mean(i(vsup) * late) / span + vout_top / $rval) + input
      let iq_early = -1e6 * mean((i(vsup) + v(vout) / $rval - i(vib)) * early) / mean(early)
      let drift    = iq - iq_early
      let ctrl     = -1e6 * mean(i(vctrl) * late) / span
      let bias     = -1e6 * mean(i(vbias) * late) / span
      let pair     = -1e6 * mean(i(vpair) * late) / span
      let buffer   = -1e6 * mean(i(vbuffer) * late) / span
      let pass     = -1e6 * mean(i(vpass) * late) / span
      let divider  = 1e6 * mean(i(vdiv) * late) / span
      let iq_split = ctrl + bias + pair + buffer + pass + input - 1e6 * vout_split / $rval

      let error_top   = abs(vout_top / $nominal - 1)
      let error_split = abs(vout_split / $nominal - 1)
      if error_top > 0.1 or error_split > 0.1
        echo "iq error: vout is $&vout_top V and $&vout_split V, not near $nominal V"
      else
        if abs(drift) > 1
          echo "iq error: still drifting, $&drift uA since 30 us"
        else
          echo "iq_ua = $&iq"
          echo "i_ctrl_ua = $&ctrl"
          echo "i_bias_ua = $&bias"
          echo "i_pair_ua = $&pair"
          echo "i_buffer_ua = $&buffer"
          echo "i_divider_ua = $&divider"
          echo "iq_split_ua = $&iq_split"
          echo "iq_drift_ua = $&drift"
        end
      end
    end
  end
end
.endc
.end
