// Written by .venv/bin/python -m hush.characterise from hush/library.py and
// lib/hush__tt_025C_3v30.lib. Do not edit.
`timescale 1ns / 1ps

module hush__schmitt_buf_1 (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND,
  inout VPB,
  inout VNB,
`endif
  input A,
  output X
);

  assign X = A;

  // typical table entries at input transition 0.2 ns and load 0.005 pF
  specify
    (A => X) = (0.529, 0.734);
  endspecify

endmodule
