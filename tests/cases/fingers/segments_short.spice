* =============================================================================
* segments_short.spice : seven of the eight 46 um segments
* =============================================================================
.subckt string vss tg vbp
X0 net_11_51_86_2 vbp vss rhigh l=46u w=0.5u b=0
X1 net_11_51_86_2 net_13_01_39_77 vss rhigh l=46u w=0.5u b=0
X2 net_14_51_86_2 net_13_01_39_77 vss rhigh l=46u w=0.5u b=0
X3 net_14_51_86_2 net_16_01_39_77 vss rhigh l=46u w=0.5u b=0
X4 net_17_51_86_2 net_16_01_39_77 vss rhigh l=46u w=0.5u b=0
X5 net_17_51_86_2 net_19_01_39_77 vss rhigh l=46u w=0.5u b=0
X6 net_19_01_39_77 tg vss rhigh l=46u w=0.5u b=0
.ends string
