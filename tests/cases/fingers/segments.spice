* =============================================================================
* segments.spice : rhigh in eight 46 um segments, rppd string with a dummy
* =============================================================================
* t1 comes back as a generated net, t3 keeps its name because the switch
* touches it. The rppd dummy at the string's end has both ends on vss.
.subckt string vdd vss tg vbp top tap
X0 net_11_51_86_2 vbp vss rhigh l=46u w=0.5u b=0
X1 net_11_51_86_2 net_13_01_39_77 vss rhigh l=46u w=0.5u b=0
X2 net_14_51_86_2 net_13_01_39_77 vss rhigh l=46u w=0.5u b=0
X3 net_14_51_86_2 net_16_01_39_77 vss rhigh l=46u w=0.5u b=0
X4 net_17_51_86_2 net_16_01_39_77 vss rhigh l=46u w=0.5u b=0
X5 net_17_51_86_2 net_19_01_39_77 vss rhigh l=46u w=0.5u b=0
X6 net_20_51_86_2 net_19_01_39_77 vss rhigh l=46u w=0.5u b=0
X7 net_20_51_86_2 tg vss rhigh l=46u w=0.5u b=0
X8 vss vss vss rppd l=7.4u w=2u b=0
X9 net_3_7_4 vss vss rppd l=7.4u w=2u b=0
X10 net_3_7_4 tap vss rppd l=7.4u w=2u b=0
X11 t3 tap vss rppd l=7.4u w=2u b=0
X12 t3 top vss rppd l=7.4u w=2u b=0
X13 t3 vdd tap vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
.ends string
