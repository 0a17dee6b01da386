module debounce (
    input  logic [3:0] make_n,
    input  logic [3:0] break_n,
    input  logic       wake_rc,
    input  logic       reset_rc_n,
    input  logic       enable,
    output logic [3:0] level,
    output logic       any_pressed,
    output logic       irq,
    output logic       wake,
    output logic       reset,
    output logic [1:0] revision
);

  logic [3:0] level_n;
  logic [1:0] pair;
  logic       irq_n;

  // Each channel takes the make and break contacts of a changeover switch,
  // both pulled low when closed. The switch breaks one contact before it
  // makes the other, so the latch holds its level through the bounces of the
  // contact that closes and never sees both inputs low.
  for (genvar i = 0; i < 4; i++) begin : channel
    hush__srlatch_n_1 debounce (
        .S_N(make_n[i]),
        .R_N(break_n[i]),
        .Q(level[i]),
        .Q_N(level_n[i])
    );
  end

  // any_pressed is the OR of the four levels, taken as NANDs of their inverses
  for (genvar i = 0; i < 2; i++) begin : half
    hush__schmitt_nand2_1 either (
        .A(level_n[2 * i]),
        .B(level_n[2 * i + 1]),
        .Y(pair[i])
    );
  end

  hush__schmitt_nand2_1 any_gate (
      .A(~pair[0]),
      .B(~pair[1]),
      .Y(any_pressed)
  );

  // enable comes from the chip's logic, so it is the one input that the flow buffers
  hush__schmitt_nand2_1 irq_gate (
      .A(any_pressed),
      .B(enable),
      .Y(irq_n)
  );

  // the interrupt line runs to a pad, so it takes the double drive
  hush__schmitt_inv_2 irq_driver (
      .A(irq_n),
      .Y(irq)
  );

  // wake and power-on reset arrive as slow RC edges
  hush__schmitt_buf_1 wake_trigger (
      .A(wake_rc),
      .X(wake)
  );

  hush__schmitt_inv_1 reset_trigger (
      .A(reset_rc_n),
      .Y(reset)
  );

  // Yosys maps the revision straps onto tie cells
  assign revision = 2'b10;

endmodule
