/* A latch set through a Schmitt NAND, for the check of the drivers of Schmitt pins */

(* top =  1  *)
(* src = "guard.sv:1.8" *)
module guard(sense, arm, reset_n, q);
  input sense;
  wire sense;
  input arm;
  wire arm;
  input reset_n;
  wire reset_n;
  output q;
  wire q;
  wire armed_n;
  (* src = "guard.sv:7.25" *)
  hush__schmitt_nand2_1 gate (
    .A(sense),
    .B(arm),
    .Y(armed_n)
  );
  (* src = "guard.sv:9.21" *)
  hush__srlatch_n_1 latch (
    .S_N(armed_n),
    .R_N(reset_n),
    .Q(q),
    .Q_N()
  );
endmodule
