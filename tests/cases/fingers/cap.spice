* =============================================================================
* cap.spice : the cap_cmim drawn 0.2 um short
* =============================================================================
.subckt cap top bot
X0 top bot cap_cmim l=19u w=19.2u
.ends cap
