// Test-mode and enable decode of the regulator, powered from VOUT.
module ldo_ctrl (
  input  logic EN,
  input  logic TM1,
  input  logic TM0,
  output logic LOAD_ON,
  output logic BUF_ON
);

  // EN low clears both enables, so it also acts as the reset
  assign LOAD_ON = EN & TM0;
  assign BUF_ON  = EN & TM1;

endmodule
