`timescale 1ns / 1ps

module ldo_ctrl_tb;

  logic EN, TM1, TM0;
  logic LOAD_ON, BUF_ON;
  int checks = 0;
  int failures = 0;

  ldo_ctrl dut (
    .EN(EN),
    .TM1(TM1),
    .TM0(TM0),
    .LOAD_ON(LOAD_ON),
    .BUF_ON(BUF_ON)
  );

  // Each output is tested on its own, because Icarus 13 finds an unknown in
  // any concatenation given to $isunknown.
  task automatic check(input string step, input logic load_expected, input logic buf_expected);
    checks++;
    if ($isunknown(LOAD_ON) || $isunknown(BUF_ON)
        || LOAD_ON !== load_expected || BUF_ON !== buf_expected) begin
      failures++;
      $display("FAIL %s: EN %b TM %b%b gave LOAD_ON %b BUF_ON %b, expected %b %b",
               step, EN, TM1, TM0, LOAD_ON, BUF_ON, load_expected, buf_expected);
    end
  endtask

  task automatic apply(input logic [2:0] inputs);
    {EN, TM1, TM0} = inputs;
    #10;
  endtask

  task automatic check_state(input string step);
    check(step, EN & TM0, EN & TM1);
  endtask

  initial begin
    // RESET
    // Inputs start unknown, as on a pin that has not been driven yet, and EN
    // low must clear both outputs whatever TM does.
    #10;
    EN = 1'b0;
    #10;
    check("reset, TM unknown", 1'b0, 1'b0);
    {TM1, TM0} = 2'bzz;
    #10;
    check("reset, TM floating", 1'b0, 1'b0);
    {TM1, TM0} = 2'bx1;
    #10;
    check("reset, TM1 unknown", 1'b0, 1'b0);
    {TM1, TM0} = 2'b1x;
    #10;
    check("reset, TM0 unknown", 1'b0, 1'b0);

    // EVERY INPUT COMBINATION
    for (int inputs = 0; inputs < 8; inputs++) begin
      apply(inputs[2:0]);
      check_state("combination");
    end

    // EN EDGES FROM EACH TM STATE
    for (int tm = 0; tm < 4; tm++) begin
      apply({1'b0, tm[1:0]});
      check_state("EN low");
      apply({1'b1, tm[1:0]});
      check_state("EN rise");
      apply({1'b0, tm[1:0]});
      check_state("EN fall");
    end

    // EVERY TRANSITION
    for (int from = 0; from < 8; from++) begin
      for (int to = 0; to < 8; to++) begin
        apply(from[2:0]);
        check_state("transition start");
        apply(to[2:0]);
        check_state("transition end");
      end
    end

    $display("SUMMARY checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
