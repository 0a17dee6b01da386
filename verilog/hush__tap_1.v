// Written by .venv/bin/python -m hush.characterise from hush/library.py and
// lib/hush__tt_025C_3v30.lib. Do not edit.
`timescale 1ns / 1ps

module hush__tap_1 (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND
`endif
);

endmodule
