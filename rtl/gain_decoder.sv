// SPDX-License-Identifier: Apache-2.0
// Gray-coded gain pins to the switch controls of the input stage.
module gain_decoder (
  input  logic GAIN1,
  input  logic GAIN0,
  output logic SW1,
  output logic SW1B,
  output logic SW2,
  output logic SW2B,
  output logic SW3,
  output logic SW3B
);

  // Settings 0 to 3 are codes 00, 01, 11, 10
  assign SW1B = GAIN1 & ~GAIN0;
  assign SW2B = GAIN1;
  assign SW3B = GAIN1 | GAIN0;

  assign SW1 = ~SW1B;
  assign SW2 = ~SW2B;
  assign SW3 = ~SW3B;

endmodule
