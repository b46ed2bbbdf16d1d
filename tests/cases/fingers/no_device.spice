* =============================================================================
* no_device.spice : the cell with parasitics and no device
* =============================================================================
.subckt tail vdd bias ntail
Cw0 ntail vdd 1.2e-15
.ends tail
