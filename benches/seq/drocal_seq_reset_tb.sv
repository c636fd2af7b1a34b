// Reset test of the drocal phase sequencer: unknown inputs must leave no output unknown.

`timescale 1ns / 1ps

module drocal_seq_reset_tb;

  localparam real Period = 1000.0;
  localparam int  UnknownClocks = 10;  // after the reset, before the first legal value
  localparam int  LegalClocks = 200;
  localparam int  MixedRounds = 20;
  localparam int  RoundClocks = 250;
  localparam int  ShownUnknowns = 20;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       abort = 1'bx;
  logic       stopped_in = 1'bx;
  logic [5:0] code = 'x;
  logic [7:0] cw = 'x;
  logic [7:0] ipd = 'x;
  logic [7:0] tmo = 'x;

  wire        cath, anod, int_rst, th_trk, busy, stopped, timeout, refused;
  wire [5:0]  code_q;
  wire [7:0]  aw;

  drocal_seq dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start),
      .abort     (abort),
      .stopped_in(stopped_in),
      .code      (code),
      .cw        (cw),
      .ipd       (ipd),
      .tmo       (tmo),
      .cath      (cath),
      .anod      (anod),
      .int_rst   (int_rst),
      .th_trk    (th_trk),
      .code_q    (code_q),
      .busy      (busy),
      .stopped   (stopped),
      .timeout   (timeout),
      .refused   (refused),
      .aw        (aw)
  );

  wire [21:0] outputs = {cath, anod, int_rst, th_trk, busy, stopped, timeout, refused, code_q, aw};

  int unknown_bits = 0;
  int samples = 0;
  bit released = 1'b0;
  int pulses = 0;

  always @(posedge cath) pulses++;

  // OUTPUT SAMPLES
  // Taken at both clock edges once reset is released, and at every output change.
  task automatic sample();
    int count;
    if (!released) return;
    count = $countbits(outputs, 1'bx, 1'bz);
    samples++;
    if (count > 0 && unknown_bits < ShownUnknowns)
      $display("unknown: outputs %b at %0t", outputs, $time);
    unknown_bits += count;
  endtask

  always @(posedge clk) #1 sample();
  always @(negedge clk) sample();
  always @(outputs) sample();

  // RANDOM SOURCE
  int unsigned lfsr = 32'h5EED_0001;

  function automatic int unsigned draw(int unsigned span);
    lfsr ^= lfsr << 13;
    lfsr ^= lfsr >> 17;
    lfsr ^= lfsr << 5;
    return lfsr % span;
  endfunction

  // One bit in eight is unknown.
  function automatic logic mixed_bit();
    if (draw(8) == 0) return 1'bx;
    return draw(2);
  endfunction

  // A setting is either legal or carries unknown bits.
  function automatic logic [7:0] mixed_byte();
    logic [7:0] value;
    value = draw(256);
    if (draw(6) == 0)
      for (int i = 0; i < 8; i++) if (draw(2) == 0) value[i] = 1'bx;
    return value;
  endfunction

  task automatic legal_inputs();
    start      = 1'b0;
    abort      = 1'b0;
    stopped_in = 1'b0;
    code       = 6'd63;
    cw         = 8'd20;
    ipd        = 8'd5;
    tmo        = 8'd4;
  endtask

  // The latch sets about a tenth of the way into a 20-clock anodic phase.
  task automatic tick(int count = 1);
    repeat (count) begin
      @(negedge clk);
      if (stopped_in !== 1'bx) stopped_in = anod && (stopped_in || draw(20) == 0);
    end
  endtask

  task automatic wait_idle();
    int waited = 0;
    while (busy !== 1'b0 && waited < 1000) begin
      tick();
      waited++;
    end
    tick();
  endtask

  // One pulse from idle, with given inputs made unknown at the START edge or later.
  task automatic unknown_at_start(logic [5:0] amplitude, logic [7:0] width, logic [7:0] pause,
                                  logic [7:0] margin);
    legal_inputs();
    wait_idle();
    code  = amplitude;
    cw    = width;
    ipd   = pause;
    tmo   = margin;
    start = 1'b1;
    tick();
    start = 1'b0;
    tick(2);
    legal_inputs();
    wait_idle();
  endtask

  task automatic unknown_abort(int delay);
    legal_inputs();
    wait_idle();
    start = 1'b1;
    tick();
    start = 1'b0;
    tick(delay - 1);
    abort = 1'bx;
    tick();
    abort = 1'b0;
    wait_idle();
  endtask

  initial begin
    #(Period / 4) rst_n = 1'b0;
    #(Period / 4) clk = 1'b0;
    fork
      forever #(Period / 2) clk = ~clk;
    join_none

    // RESET WITH UNKNOWN INPUTS
    repeat (3) @(negedge clk);
    rst_n    = 1'b1;
    released = 1'b1;
    sample();
    repeat (UnknownClocks) @(negedge clk);

    // LEGAL PULSES
    legal_inputs();
    repeat (LegalClocks) begin
      tick();
      start = draw(16) == 0;
    end

    // UNKNOWN SETTINGS AT START
    unknown_at_start('x, 20, 5, 4);
    unknown_at_start(6'b1x0000, 20, 5, 4);
    unknown_at_start(6'b00000x, 20, 5, 4);
    unknown_at_start(63, 'x, 5, 4);
    unknown_at_start(63, 8'b0000_x000, 5, 4);
    unknown_at_start(63, 20, 'x, 4);
    unknown_at_start(63, 20, 5, 'x);
    unknown_at_start('x, 'x, 'x, 'x);

    // UNKNOWN ABORT IN EACH PHASE
    for (int delay = 1; delay < 40; delay++) unknown_abort(delay);

    // UNKNOWN START AND LATCH
    legal_inputs();
    wait_idle();
    start = 1'bx;
    tick(3);
    start = 1'b1;
    tick();
    start = 1'b0;
    tick(30);
    stopped_in = 1'bx;
    tick(3);
    stopped_in = 1'b0;
    wait_idle();

    // UNKNOWN BITS MIXED INTO RANDOM ACTIVITY
    // Rounds start from reset, so a sequencer left hung by one round still meets the next.
    for (int round = 0; round < MixedRounds; round++) begin
      rst_n = 1'b0;
      legal_inputs();
      tick();
      rst_n = 1'b1;
      repeat (RoundClocks) begin
        tick();
        start = (draw(4) == 0) ? mixed_bit() : 1'b0;
        abort = (draw(10) == 0) ? mixed_bit() : 1'b0;
        if (draw(12) == 0) stopped_in = 1'bx;
        else if (stopped_in === 1'bx) stopped_in = 1'b0;
        code = mixed_byte();
        if (draw(2) == 0) cw = 1 + draw(30);
        else cw = mixed_byte();
        ipd = (draw(2) == 0) ? draw(8) : mixed_byte();
        tmo = mixed_byte();
      end
    end

    tick();
    $display("x_after_reset = %0d", unknown_bits);
    $display("reset_samples = %0d", samples);
    $display("reset_pulses = %0d", pulses);
    $finish(0);
  end

endmodule
