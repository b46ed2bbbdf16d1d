// =============================================================================
// ctrl_tb.sv : ctrl against its reference model, every change
// =============================================================================
`timescale 1ns / 1ps

module ctrl_tb;

  logic en, sel1, sel0;
  logic s04, s05, s06, enb;

  int failures = 0;
  int checks   = 0;
  int changes  = 0;

  ctrl dut (
    .en  (en),
    .sel1(sel1),
    .sel0(sel0),
    .s04 (s04),
    .s05 (s05),
    .s06 (s06),
    .enb (enb)
  );

  // reference model, from the select table in millivolts
  function automatic logic [3:0] model(input int state);
    int enabled, code, tap_mv;
    enabled = state / 4;
    code    = state % 4;
    case (code)
      1:       tap_mv = 500;
      2:       tap_mv = 600;
      default: tap_mv = 400;
    endcase
    // {s04, s05, s06, enb}
    return {tap_mv == 400, tap_mv == 500, tap_mv == 600, enabled == 0};
  endfunction

  task automatic apply(input int state);
    logic [3:0] expected, seen;
    {en, sel1, sel0} = 3'(state);
    #10;
    expected = model(state);
    seen     = {s04, s05, s06, enb};
    checks++;
    // The taps are summed because Icarus miscounts $countones of a concatenation.
    if (seen !== expected || int'(s04) + int'(s05) + int'(s06) != 1) begin
      failures++;
      $display("mismatch: en sel1 sel0 %b %b %b, s04 s05 s06 enb %b, expected %b",
               en, sel1, sel0, seen, expected);
    end
  endtask

  // every ordered pair of input states, one to three bits apart
  initial begin
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (from != to) begin
          apply(from);
          apply(to);
          changes++;
        end
    $display("checks = %0d", checks);
    $display("changes = %0d", changes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
