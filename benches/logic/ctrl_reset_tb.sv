// =============================================================================
// ctrl_reset_tb.sv : ctrl outputs known once en is driven low
// =============================================================================
`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic en, sel1, sel0;
  logic s04, s05, s06, enb;

  int unknown_outputs = 0;
  int codes           = 0;

  ctrl dut (
    .en  (en),
    .sel1(sel1),
    .sel0(sel0),
    .s04 (s04),
    .s05 (s05),
    .s06 (s06),
    .enb (enb)
  );

  function automatic int count_unknown(input logic [3:0] outputs);
    int count = 0;
    for (int index = 0; index < 4; index++)
      if ($isunknown(outputs[index])) count++;
    return count;
  endfunction

  // sel1 and sel0 are straps, known from power-up, so they are driven with en
  initial begin
    for (int code = 0; code < 4; code++) begin
      {en, sel1, sel0} = 3'bx;
      #10;
      {en, sel1, sel0} = {1'b0, 2'(code)};
      #10;
      unknown_outputs += count_unknown({s04, s05, s06, enb});
      $display("code %b: s04 s05 s06 enb %b %b %b %b", 2'(code), s04, s05, s06, enb);
      codes++;
    end

    // en alone, straps still unknown
    {en, sel1, sel0} = 3'bx;
    #10;
    en = 1'b0;
    #10;
    unknown_outputs += count_unknown({3'b0, enb});
    $display("code x: s04 s05 s06 enb %b %b %b %b", s04, s05, s06, enb);

    $display("codes = %0d", codes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
