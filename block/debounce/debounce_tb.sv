`timescale 1ns / 1ps

module debounce_tb #(
    parameter int SEED = 1729,
    parameter int PRESSES = 4,
    parameter int SETTLE_NS = 50
);

  logic [3:0] make_n;
  logic [3:0] break_n;
  logic       wake_rc;
  logic       reset_rc_n;
  logic       enable;
  wire  [3:0] level;
  wire        any_pressed;
  wire        irq;
  wire        wake;
  wire        reset;
  wire  [1:0] revision;

  debounce dut (
      .make_n(make_n),
      .break_n(break_n),
      .wake_rc(wake_rc),
      .reset_rc_n(reset_rc_n),
      .enable(enable),
      .level(level),
      .any_pressed(any_pressed),
      .irq(irq),
      .wake(wake),
      .reset(reset),
      .revision(revision)
  );

  // reference model
  logic [3:0] expected_level;
  int         forbidden = 0;

  for (genvar i = 0; i < 4; i++) begin : model
    always @(make_n[i] or break_n[i])
      if (make_n[i] === 1'b0 && break_n[i] === 1'b0) begin
        expected_level[i] = 1'bx;
        forbidden++;
      end else if (make_n[i] === 1'b0) expected_level[i] = 1'b1;
      else if (break_n[i] === 1'b0) expected_level[i] = 1'b0;
  end

  wire       expected_any = |expected_level;
  wire       expected_irq = expected_any & enable;
  wire       expected_wake = wake_rc;
  wire       expected_reset = ~reset_rc_n;
  wire [1:0] expected_revision = 2'b10;

  // comparison after each input event
  int mismatches = 0;
  int checks = 0;

  task automatic expect_equal(input string name, input logic [3:0] got, input logic [3:0] expected);
    if (got !== expected) begin
      mismatches++;
      $display("mismatch %0.3f %s got %b expected %b", $realtime, name, got, expected);
    end
  endtask

  task automatic compare;
    checks++;
    expect_equal("level", level, expected_level);
    expect_equal("any_pressed", any_pressed, expected_any);
    expect_equal("irq", irq, expected_irq);
    expect_equal("wake", wake, expected_wake);
    expect_equal("reset", reset, expected_reset);
    expect_equal("revision", revision, expected_revision);
  endtask

  always @(make_n or break_n or wake_rc or reset_rc_n or enable)
    fork
      #(SETTLE_NS) compare();
    join_none

  // output sequence
  task automatic show(input string name, input logic value);
    $display("edge %0.3f %s %b", $realtime, name, value);
  endtask

  int rising[4];
  int falling[4];

  for (genvar i = 0; i < 4; i++) begin : watch
    logic previous = 1'bx;

    always @(level[i]) begin
      show($sformatf("level[%0d]", i), level[i]);
      if (previous === 1'b0 && level[i] === 1'b1) rising[i]++;
      if (previous === 1'b1 && level[i] === 1'b0) falling[i]++;
      previous = level[i];
    end
  end

  always @(any_pressed) show("any_pressed", any_pressed);
  always @(irq) show("irq", irq);
  always @(wake) show("wake", wake);
  always @(reset) show("reset", reset);
  always @(revision[0]) show("revision[0]", revision[0]);
  always @(revision[1]) show("revision[1]", revision[1]);

  // switch movements
  task automatic draw(inout int seed, input int low, input int high, output int value);
    value = low + int'($unsigned($random(seed)) % (high - low + 1));
  endtask

  task automatic move(input int channel, input bit make, input logic value);
    if (make) make_n[channel] = value;
    else break_n[channel] = value;
  endtask

  task automatic close_bouncing(input int channel, input bit make, inout int seed);
    int bounces;
    int closed_us;
    int open_us;
    move(channel, make, 1'b0);
    draw(seed, 5, 30, bounces);
    repeat (bounces) begin
      draw(seed, 10, 500, closed_us);
      #(closed_us * 1us);
      move(channel, make, 1'b1);
      draw(seed, 10, 500, open_us);
      #(open_us * 1us);
      move(channel, make, 1'b0);
    end
  endtask

  // Each channel moves on whole microseconds after an offset of its own, so no
  // two channels change in the same instant and every check falls between
  // events. Coinciding edges of two channels could glitch any_pressed
  // differently through the RTL's zero-delay inversions and the netlist's inverters.
  task automatic press_and_release(input int channel);
    int seed;
    int wait_us;
    seed = SEED + 7919 * (channel + 1);
    #(channel * 200ns);
    draw(seed, 0, 5000, wait_us);
    #(wait_us * 1us);
    repeat (PRESSES) begin
      break_n[channel] = 1'b1;
      draw(seed, 100, 2000, wait_us);
      #(wait_us * 1us);
      close_bouncing(channel, 1'b1, seed);
      draw(seed, 1000, 10000, wait_us);
      #(wait_us * 1us);

      make_n[channel] = 1'b1;
      draw(seed, 100, 2000, wait_us);
      #(wait_us * 1us);
      close_bouncing(channel, 1'b0, seed);
      draw(seed, 1000, 10000, wait_us);
      #(wait_us * 1us);
    end
  endtask

  task automatic slow_controls;
    #800ns;
    #2ms reset_rc_n = 1'b1;
    #1ms enable = 1'b1;
    #7ms wake_rc = 1'b1;
    #3ms wake_rc = 1'b0;
    #27ms enable = 1'b0;
    #30ms enable = 1'b1;
    #20ms wake_rc = 1'b1;
    #5ms wake_rc = 1'b0;
    #60ms reset_rc_n = 1'b0;
    #4ms reset_rc_n = 1'b1;
  endtask

  // +edges=FILE drives channel 0 from lines "time_us make_n break_n", in rising
  // order of time and all after the first microsecond, and prints the model
  // after each line, whether or not the line changes a contact.
  task automatic hand_written(input string path);
    int   file;
    int   at_us;
    logic make;
    logic contact;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%d %b %b", at_us, make, contact) == 3) begin
      if (at_us * 1us <= $realtime) $fatal(1, "%s: event at %0d us is out of order", path, at_us);
      #(at_us * 1us - $realtime);
      make_n[0] = make;
      break_n[0] = contact;
      #(SETTLE_NS);
      $display("model %0.3f level[0]=%b any_pressed=%b", $realtime, expected_level[0], expected_any);
    end
    $fclose(file);
  endtask

  // The rest values go in by nonblocking assignment, so that every always
  // block, the latch models' included, already waits on the inputs when they
  // change. A blocking assignment at time 0 could run first and leave the
  // latches unknown.
  initial begin
    string path;
    make_n <= '1;
    break_n <= '0;
    wake_rc <= 1'b0;
    reset_rc_n <= 1'b0;
    enable <= 1'b0;

    if ($value$plusargs("edges=%s", path)) begin
      reset_rc_n <= 1'b1;
      enable <= 1'b1;
      #1us;
      hand_written(path);
    end else begin
      fork
        press_and_release(0);
        press_and_release(1);
        press_and_release(2);
        press_and_release(3);
        slow_controls();
      join
    end

    #1ms;
    compare();
    $display("summary mismatches=%0d forbidden=%0d checks=%0d presses=%0d settle_ns=%0d rising=%0d,%0d,%0d,%0d falling=%0d,%0d,%0d,%0d",
             mismatches, forbidden, checks, PRESSES, SETTLE_NS, rising[0], rising[1], rising[2], rising[3],
             falling[0], falling[1], falling[2], falling[3]);
    $finish;
  end

endmodule
