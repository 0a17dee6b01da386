module debounce (make_n, break_n, enable, level);
  input [1:0] make_n;
  input [1:0] break_n;
  input enable;
  output [1:0] level;
  wire [1:0] level_n;

  hush__srlatch_n_1 first (.S_N(make_n[0]), .R_N(break_n[0]), .Q(level[0]), .Q_N(level_n[0]));
  hush__srlatch_n_1 second (.S_N(make_n[1]), .R_N(break_n[1]), .Q(level[1]), .Q_N(level_n[1]));
endmodule
