// =============================================================================
// ctrl.sv : select decoder and enable inverter
// =============================================================================
// sel is decoded whether or not en is high, so the Miller segment in use is
// the one charged by the disable clamp. Code 11 selects 0.4 V.
module ctrl (
  input  logic en,
  input  logic sel1,
  input  logic sel0,
  output logic s04,
  output logic s05,
  output logic s06,
  output logic enb
);

  assign enb = ~en;

  // one-hot tap select
  assign s05 = ~sel1 &  sel0;
  assign s06 =  sel1 & ~sel0;
  assign s04 = ~(s05 | s06);

endmodule
