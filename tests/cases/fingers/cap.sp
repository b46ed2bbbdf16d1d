* =============================================================================
* cap.sp : one cap_cmim
* =============================================================================
.subckt cap top bot
xc top bot cap_cmim w=19.2u l=19.2u
.ends cap
