// SPDX-License-Identifier: Apache-2.0
`timescale 1ns / 1ps

module gain_decoder_tb;

  logic gain1, gain0;
  logic sw1, sw1b, sw2, sw2b, sw3, sw3b;

  integer checks = 0;
  integer failures = 0;
  integer unknown_outputs = 0;

  gain_decoder dut (
    .GAIN1(gain1), .GAIN0(gain0),
    .SW1(sw1), .SW1B(sw1b), .SW2(sw2), .SW2B(sw2b), .SW3(sw3), .SW3B(sw3b)
  );

  // REFERENCE MODEL
  // Gray codes 00, 01, 11, 10 are settings 0 to 3
  function automatic integer setting_of(input logic [1:0] code);
    case (code)
      2'b00: setting_of = 0;
      2'b01: setting_of = 1;
      2'b11: setting_of = 2;
      default: setting_of = 3;
    endcase
  endfunction

  // Outputs in the order SW1B SW1 SW2B SW2 SW3B SW3
  function automatic logic [5:0] expected(input logic [1:0] code);
    integer setting;
    setting = setting_of(code);
    expected = {setting == 3, setting <= 2, setting >= 2, setting <= 1, setting >= 1, setting == 0};
  endfunction

  function automatic logic [5:0] outputs();
    outputs = {sw1b, sw1, sw2b, sw2, sw3b, sw3};
  endfunction

  task automatic check(input logic [1:0] code, input string step);
    checks = checks + 1;
    if (outputs() !== expected(code)) begin
      failures = failures + 1;
      $display("fail: %s, code %b, outputs %b, expected %b", step, code, outputs(), expected(code));
    end
  endtask

  task automatic count_unknown(input logic [1:0] code);
    logic [5:0] levels;
    levels = outputs();
    for (int i = 0; i < 6; i++)
      if ($isunknown(levels[i])) begin
        unknown_outputs = unknown_outputs + 1;
        $display("unknown: output bit %0d after pins %b", i, code);
      end
  endtask

  logic [1:0] first, second;

  initial begin
    // PINS FROM UNKNOWN
    // Each code is driven once from unknown pins, and every output must be known one step later.
    for (int code = 0; code < 4; code++) begin
      {gain1, gain0} = 2'bxx;
      #1;
      {gain1, gain0} = code[1:0];
      #1;
      count_unknown(code[1:0]);
    end

    // EVERY PAIR OF CODES
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++) begin
        first = a[1:0];
        second = b[1:0];
        {gain1, gain0} = first;
        #1;
        check(first, "first code");
        {gain1, gain0} = second;
        #1;
        check(second, "second code");
      end

    if (checks != 32) begin
      $display("error: %0d checks ran where 32 were planned", checks);
      $fatal(1);
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
