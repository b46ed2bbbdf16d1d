* =============================================================================
* busrill.sp : Busrill regulator top level
* =============================================================================
.subckt busrill vdd vss vref ibias en sel1 sel0 vout

* the three loops closed: fb_tap to fb_in, vg to fbk, cc to n1
xcore  vdd vss vref ibias en sel1 sel0 vout fb fb vg vg n1 n1 busrill_open
.ends busrill
