// Written by .venv/bin/python -m hush.characterise from hush/library.py and
// lib/hush__tt_025C_3v30.lib. Do not edit.
`timescale 1ns / 1ps

module hush__conb_1 (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND,
  inout VPB,
  inout VNB,
`endif
  output HI,
  output LO
);

  assign HI = 1'b1;
  assign LO = 1'b0;

endmodule
