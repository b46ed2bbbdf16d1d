* =============================================================================
* ctrl.sp : select decoder and enable inverter in kit cells
* =============================================================================
* sel picks the tap while disabled too, so the Miller segment in use is the one
* charged by the disable clamp (code 11 selects 0.4 V).
.subckt ctrl vdd vss en sel1 sel0 s04 s05 s06 enb

* drive 1 cells, the smallest: each output drives only switch and inverter
* gates, some tens of fF, and sel is static
xenb  enb en          vdd vss sg13g2_inv_1
xs04  s04 sel1 sel0   vdd vss sg13g2_xnor2_1
xs05  s05 sel1 sel0   vdd vss sg13g2_nor2b_1
xs06  s06 sel0 sel1   vdd vss sg13g2_nor2b_1

* wiring estimate
cwe   enb vss 5f
.ends ctrl
