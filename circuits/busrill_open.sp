* =============================================================================
* busrill_open.sp : regulator wiring with three loops open
* =============================================================================
* Each loop is broken at a port pair: fb_tap/fb_in (main), vg/fbk (buffer),
* cc/n1 (Miller). busrill ties each pair; loop benches probe between them.
.subckt busrill_open vdd vss vref ibias en sel1 sel0 vout fb_tap fb_in vg fbk cc n1

* control and bias
xctrl  vdd vss en sel1 sel0 s04 s05 s06 enb ctrl
xbias  vdd vss ibias enb vbn vbp            bias

* error amplifier
xrfilt vref vrf vss enb                     rfilt
xpair  vdd vss vbp vrf fb_in n1             pair

* class-AB buffer and pass device
xbuf   vdd vss vbn vbp enb n1 vg fbk        buffer
xpass  vdd vg vout                          pass

* feedback and compensation
xdiv   vout vss s04 s05 s06 fb_tap          divider
xcomp  vout vss cc s04 s05                  comp
xcout  vout vss                             cout

* wiring estimate, long top-level runs
cwvg   vg  vss 30f
cwfb   fb_in vss 10f
cwn1   n1  vss 10f
.ends busrill_open
