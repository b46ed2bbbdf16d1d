* =============================================================================
* segments_short.sp : one long rhigh
* =============================================================================
.subckt string vss tg vbp
xrtg tg vbp vss rhigh w=0.5u l=368u
.ends string
