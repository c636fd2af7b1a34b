// Self-checking testbench of the drocal phase sequencer against its behavioural reference.

`timescale 1ns / 1ps

module drocal_seq_tb;

  localparam real Period = 1000.0;   // 1 MHz
  localparam int  Watchdog = 200000; // clocks in the whole run
  localparam int  PulseClocks = 1000;
  localparam int  RandomSequences = 400;
  localparam int  ShownFailures = 20;
  localparam int  ReadyClocks = 20;   // start-up clocks after RST_N

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       abort = 1'b0;
  logic [5:0] code = '0;
  logic [7:0] cw = '0;
  logic [7:0] ipd = '0;
  logic [7:0] tmo = '0;
  logic       latch = 1'b0;
  logic       stuck = 1'b0;
  wire        stopped_in;

  wire        d_cath, d_anod, d_int_rst, d_th_trk, d_busy, d_stopped, d_timeout, d_refused;
  wire [5:0]  d_code_q;
  wire [7:0]  d_aw;
  wire        r_cath, r_anod, r_int_rst, r_th_trk, r_busy, r_stopped, r_timeout, r_refused;
  wire [5:0]  r_code_q;
  wire [7:0]  r_aw;

  // STOP LATCH
  // Cleared while ANOD is low and set asynchronously during the anodic phase, as in
  // drocal_ctl. A stuck latch reads high whatever ANOD does.
  assign stopped_in = stuck || (latch && d_anod);

  always #(Period / 2) clk = ~clk;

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
      .cath      (d_cath),
      .anod      (d_anod),
      .int_rst   (d_int_rst),
      .th_trk    (d_th_trk),
      .code_q    (d_code_q),
      .busy      (d_busy),
      .stopped   (d_stopped),
      .timeout   (d_timeout),
      .refused   (d_refused),
      .aw        (d_aw)
  );

  drocal_seq_ref reference (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start),
      .abort     (abort),
      .stopped_in(stopped_in),
      .code      (code),
      .cw        (cw),
      .ipd       (ipd),
      .tmo       (tmo),
      .cath      (r_cath),
      .anod      (r_anod),
      .int_rst   (r_int_rst),
      .th_trk    (r_th_trk),
      .code_q    (r_code_q),
      .busy      (r_busy),
      .stopped   (r_stopped),
      .timeout   (r_timeout),
      .refused   (r_refused),
      .aw        (r_aw)
  );

  wire [21:0] dut_out = {d_cath, d_anod, d_int_rst, d_th_trk, d_busy, d_stopped, d_timeout, d_refused,
                         d_code_q, d_aw};
  wire [21:0] ref_out = {r_cath, r_anod, r_int_rst, r_th_trk, r_busy, r_stopped, r_timeout, r_refused,
                         r_code_q, r_aw};

  int    failures = 0;
  int    cases = 0;
  int    clocks = 0;
  string case_name = "reset";

  task automatic fail(string what);
    failures++;
    if (failures <= ShownFailures) $display("fail: %s: %s at clock %0d", case_name, what, clocks);
  endtask

  task automatic expect_that(bit condition, string what);
    if (!condition) fail(what);
  endtask

  // CYCLE COMPARISON
  always @(negedge clk) begin
    clocks++;
    if (dut_out !== ref_out) fail($sformatf("outputs %b, reference %b", dut_out, ref_out));
    if (clocks > Watchdog) begin
      $display("fail: watchdog after %0d clocks", clocks);
      $finish(0);
    end
  end

  // PULSE RECORD
  // Phase widths as seen on CATH and ANOD, and the charge bound checked at every anodic end.
  int pulses = 0;
  int cath_clocks = 0;
  int anod_clocks = 0;
  int last_anod_clocks = 0;

  always @(posedge d_cath) begin
    pulses++;
    cath_clocks = 0;
  end

  always @(posedge d_anod) anod_clocks = 0;

  always @(negedge clk) begin
    if (d_cath === 1'b1) cath_clocks++;
    if (d_anod === 1'b1) anod_clocks++;
  end

  always @(negedge d_anod) begin
    last_anod_clocks = anod_clocks;
    if (rst_n === 1'b1 && 4 * anod_clocks > 5 * cath_clocks + 8)
      fail($sformatf("anodic %0d clocks after cathodic %0d", anod_clocks, cath_clocks));
  end

  // RANDOM SOURCE
  int unsigned lfsr = 32'h2026_1222;

  function automatic int unsigned draw(int unsigned span);  // 0 to span - 1
    lfsr ^= lfsr << 13;
    lfsr ^= lfsr >> 17;
    lfsr ^= lfsr << 5;
    return lfsr % span;
  endfunction

  function automatic real fraction();  // clear of the clock edges
    return 0.05 + 0.9 * real'(draw(1000)) / 1000.0;
  endfunction

  // STOP AND STUCK PLANS
  // Times are in clocks from the rising ANOD edge. random_stops draws a new stop for every
  // anodic phase, for sequences that start pulses faster than a plan can be set.
  real stop_after = -1.0;
  real release_after = -1.0;
  bit  stick_on_stop = 1'b0;
  bit  random_stops = 1'b0;
  int  anodic_number = 0;
  int  stop_token = 0;
  int  release_token = 0;

  always @(posedge d_anod) begin
    anodic_number++;
    if (random_stops) begin
      if (draw(8) == 0) stop_after = -1.0;
      else stop_after = real'(draw(cw + 6)) + fraction();
    end
    if (stop_after >= 0.0) stop_token <= #(stop_after * Period) anodic_number;
    if (release_after >= 0.0) release_token <= #(release_after * Period) anodic_number;
  end

  always @(stop_token) begin
    if (d_anod === 1'b1 && stop_token == anodic_number) begin
      latch = 1'b1;
      if (stick_on_stop) stuck = 1'b1;
    end
  end

  always @(release_token) if (release_token == anodic_number) stuck = 1'b0;

  always @(negedge d_anod) latch = 1'b0;

  // DRIVER
  // Every input changes on the falling clock edge, half a clock from the sampling edge.
  int since_fire = 0;
  int abort_from = -1;
  int abort_length = 0;
  int change_at = -1;

  task automatic drive_plans();
    abort = abort_from >= 0 && since_fire >= abort_from && since_fire < abort_from + abort_length;
    if (since_fire == change_at) begin
      code = draw(64);
      cw   = draw(256);
      ipd  = draw(256);
      tmo  = draw(256);
    end
  endtask

  task automatic tick(int count = 1);
    repeat (count) begin
      @(negedge clk);
      since_fire++;
      drive_plans();
    end
  endtask

  task automatic set_pulse(int amplitude, int width, int pause, int margin, real stop);
    code       = amplitude;
    cw         = width;
    ipd        = pause;
    tmo        = margin;
    stop_after = stop;
  endtask

  task automatic clear_plans();
    abort_from    = -1;
    abort_length  = 0;
    change_at     = -1;
    stop_after    = -1.0;
    release_after = -1.0;
    stick_on_stop = 1'b0;
    random_stops  = 1'b0;
    stuck         = 1'b0;
    abort         = 1'b0;
    start         = 1'b0;
  endtask

  task automatic fire();
    since_fire = 0;
    drive_plans();
    start = 1'b1;
    tick();
    start = 1'b0;
  endtask

  task automatic wait_idle();
    int waited = 0;
    while (d_busy !== 1'b0 && waited < PulseClocks) begin
      tick();
      waited++;
    end
    if (d_busy !== 1'b0) fail("still busy");
    tick();
  endtask

  task automatic begin_case(string name);
    clear_plans();
    tick(2);
    cases++;
    case_name = name;
  endtask

  task automatic run_pulse(int amplitude, int width, int pause, int margin, real stop);
    set_pulse(amplitude, width, pause, margin, stop);
    fire();
    wait_idle();
  endtask

  task automatic expect_status(bit was_stopped, bit was_timeout, bit was_refused, int width);
    expect_that(d_stopped === was_stopped && d_timeout === was_timeout && d_refused === was_refused
                && d_aw === 8'(width),
                $sformatf("status stopped %b timeout %b refused %b aw %0d", d_stopped, d_timeout,
                          d_refused, d_aw));
  endtask

  task automatic expect_pulses(int earlier, int added);
    expect_that(pulses == earlier + added, $sformatf("%0d pulses, not %0d", pulses - earlier, added));
  endtask

  // RESET AND START-UP
  // RST_N is low for one clock and rises on a falling clock edge.
  task automatic reset_pulse();
    rst_n = 1'b0;
    tick();
    rst_n = 1'b1;
  endtask

  // Clocks after RST_N with BUSY high, as a host polling BUSY sees them.
  task automatic wait_ready(output int waited);
    waited = 0;
    while (d_busy === 1'b1 && waited < PulseClocks) begin
      tick();
      waited++;
    end
  endtask

  // ABORT AT A GIVEN DRIVER CLOCK
  // ABORT raised d clocks after START is sampled at edge d + 1: 1 in release, 2 in hold,
  // 2 + k ends the cathodic phase after k clocks.
  task automatic abort_case(string name, int delay, int length, real stop);
    int earlier;
    begin_case(name);
    earlier       = pulses;
    abort_from   = delay;
    abort_length = length;
    run_pulse(63, 20, 5, 4, stop);
    if (delay <= 2) begin
      expect_pulses(earlier, 0);
      expect_status(1, 0, 0, 0);
    end else begin
      expect_pulses(earlier, 1);
    end
  endtask

  // CASES
  initial begin
    int earlier;
    int held;

    tick(3);
    rst_n = 1'b1;

    // START-UP
    begin_case("BUSY high for the start-up clocks");
    reset_pulse();
    wait_ready(held);
    expect_that(held == ReadyClocks, $sformatf("BUSY high for %0d clocks", held));
    expect_status(0, 0, 0, 0);

    // A START rising with RST_N counts as held through reset.
    begin_case("START rising with RST_N");
    earlier = pulses;
    reset_pulse();
    run_pulse(63, 20, 5, 4, 20.3);
    expect_pulses(earlier, 0);
    expect_status(0, 0, 0, 0);

    // START is sampled at the rising edge after the driver clock at.
    for (int at = 1; at < ReadyClocks; at++) begin
      begin_case($sformatf("START in start-up clock %0d", at + 1));
      earlier = pulses;
      reset_pulse();
      tick(at);
      run_pulse(63, 20, 5, 4, 20.3);
      expect_pulses(earlier, 0);
      expect_status(0, 0, 1, 0);
    end

    begin_case("START on the first accepted clock");
    earlier = pulses;
    reset_pulse();
    tick(ReadyClocks);
    run_pulse(63, 20, 5, 4, 20.3);
    expect_pulses(earlier, 1);
    expect_status(1, 0, 0, 20);

    begin_case("START as soon as BUSY falls");
    earlier = pulses;
    reset_pulse();
    wait_ready(held);
    run_pulse(40, 12, 0, 10, 12.6);
    expect_pulses(earlier, 1);
    expect_status(1, 0, 0, 12);

    begin_case("START raised in the start-up and held past it");
    earlier = pulses;
    reset_pulse();
    tick(5);
    set_pulse(63, 20, 5, 4, 20.3);
    start = 1'b1;
    tick(ReadyClocks + 10);
    start = 1'b0;
    tick();
    expect_pulses(earlier, 0);
    expect_status(0, 0, 1, 0);
    run_pulse(63, 20, 5, 4, 20.3);
    expect_pulses(earlier, 1);
    expect_status(1, 0, 0, 20);

    begin_case("reset in the start-up");
    earlier = pulses;
    reset_pulse();
    tick(ReadyClocks - 2);
    reset_pulse();
    wait_ready(held);
    expect_that(held == ReadyClocks, $sformatf("BUSY high for %0d clocks", held));
    run_pulse(63, 20, 5, 4, 20.3);
    expect_pulses(earlier, 1);

    begin_case("balanced 20-clock pulse");
    run_pulse(63, 20, 5, 4, 20.3);
    expect_status(1, 0, 0, 20);

    begin_case("no gap");
    run_pulse(40, 12, 0, 10, 12.6);
    expect_status(1, 0, 0, 12);

    begin_case("early stop");
    run_pulse(63, 20, 5, 4, 0.5);
    expect_status(1, 0, 0, 0);

    abort_case("abort in release", 1, 1, 20.3);
    abort_case("abort in hold", 2, 1, 20.3);

    abort_case("abort in the first cathodic clock", 3, 1, 1.3);
    expect_status(1, 0, 0, 1);
    abort_case("abort after 10 cathodic clocks", 12, 1, 10.3);
    expect_status(1, 0, 0, 10);
    abort_case("abort in the last cathodic clock", 22, 1, 20.3);
    expect_status(1, 0, 0, 20);

    // Limit 10 + min(4, 10 / 4 + 2), from the delivered width and not CW.
    abort_case("abort after 10 clocks, no stop", 12, 1, -1.0);
    expect_status(0, 1, 0, 14);
    expect_that(last_anod_clocks == 14, $sformatf("anodic %0d clocks", last_anod_clocks));

    abort_case("abort in the gap", 25, 1, 20.3);
    expect_status(1, 0, 0, 20);
    abort_case("abort in the anodic phase", 30, 2, 20.3);
    expect_status(1, 0, 0, 20);
    abort_case("abort held from the cathodic phase on", 3, 60, 1.3);
    expect_status(1, 0, 0, 1);

    begin_case("settings written during a pulse");
    for (int at = 1; at < 32; at += 3) begin
      earlier    = pulses;
      change_at = at;
      run_pulse(21, 20, 5, 4, 20.3);
      expect_pulses(earlier, 1);
      expect_status(1, 0, 0, 20);
    end

    begin_case("code 0");
    earlier = pulses;
    run_pulse(0, 20, 5, 4, 20.3);
    expect_pulses(earlier, 0);
    expect_status(1, 0, 0, 0);

    begin_case("width 0");
    earlier = pulses;
    run_pulse(63, 0, 5, 4, 20.3);
    expect_pulses(earlier, 0);
    expect_status(1, 0, 0, 0);

    begin_case("code 0 and width 0 after a timeout");
    run_pulse(63, 20, 5, 4, -1.0);
    run_pulse(0, 0, 5, 4, -1.0);
    expect_status(1, 0, 0, 0);

    begin_case("over-range charge 63 x 51");
    earlier = pulses;
    run_pulse(63, 51, 5, 4, 20.3);
    expect_pulses(earlier, 0);
    expect_status(0, 0, 1, 0);

    begin_case("over-range charge 45 x 71");
    run_pulse(45, 71, 5, 4, 20.3);
    expect_status(0, 0, 1, 0);

    begin_case("largest charges 63 x 50 and 50 x 63");
    earlier = pulses;
    run_pulse(63, 50, 5, 4, 50.4);
    expect_status(1, 0, 0, 50);
    run_pulse(50, 63, 5, 4, 63.4);
    expect_status(1, 0, 0, 63);
    expect_pulses(earlier, 2);

    begin_case("refused, then a pulse");
    run_pulse(63, 255, 5, 4, 20.3);
    expect_status(0, 0, 1, 0);
    run_pulse(1, 255, 0, 2, 255.2);
    expect_status(1, 0, 0, 255);

    begin_case("timeout, TMO 4");
    run_pulse(63, 20, 5, 4, -1.0);
    expect_status(0, 1, 0, 24);
    expect_that(last_anod_clocks == 24, $sformatf("anodic %0d clocks", last_anod_clocks));

    begin_case("timeout, TMO 255 bounded");
    run_pulse(63, 20, 5, 255, -1.0);
    expect_status(0, 1, 0, 27);
    expect_that(last_anod_clocks == 27, $sformatf("anodic %0d clocks", last_anod_clocks));

    begin_case("timeout, TMO 0");
    run_pulse(7, 9, 0, 0, -1.0);
    expect_status(0, 1, 0, 9);

    begin_case("timeout, one-clock pulse");
    run_pulse(7, 1, 3, 255, -1.0);
    expect_status(0, 1, 0, 3);
    expect_that(last_anod_clocks == 3, $sformatf("anodic %0d clocks", last_anod_clocks));

    begin_case("timeout, CW 255 and TMO 255");
    run_pulse(1, 255, 2, 255, -1.0);
    expect_status(0, 1, 0, 255);
    expect_that(last_anod_clocks == 320, $sformatf("anodic %0d clocks", last_anod_clocks));

    begin_case("stop 23.5 clocks into a 24-clock limit");
    run_pulse(63, 20, 5, 4, 23.5);
    expect_status(1, 0, 0, 23);
    expect_that(last_anod_clocks == 24, $sformatf("anodic %0d clocks", last_anod_clocks));

    begin_case("stop 22.5 clocks into a 24-clock limit");
    run_pulse(63, 20, 5, 4, 22.5);
    expect_status(1, 0, 0, 22);
    expect_that(last_anod_clocks == 24, $sformatf("anodic %0d clocks", last_anod_clocks));

    begin_case("stop seen in the clock of the limit");
    run_pulse(63, 20, 5, 4, 21.5);
    expect_status(1, 0, 0, 21);
    expect_that(last_anod_clocks == 24, $sformatf("anodic %0d clocks", last_anod_clocks));

    begin_case("stop after the limit");
    run_pulse(63, 20, 5, 4, 24.5);
    expect_status(0, 1, 0, 24);

    begin_case("stop within the synchronizer delay of a one-clock limit");
    run_pulse(7, 1, 0, 0, 0.7);
    expect_status(1, 0, 0, 0);

    begin_case("stop latch stuck high");
    stuck = 1'b1;
    run_pulse(63, 20, 5, 4, 20.3);
    expect_status(0, 1, 0, 24);
    expect_that(last_anod_clocks == 24, $sformatf("anodic %0d clocks", last_anod_clocks));

    begin_case("stuck latch clearing in the anodic phase");
    stuck         = 1'b1;
    release_after = 3.5;
    run_pulse(63, 20, 5, 4, 12.4);
    expect_status(1, 0, 0, 12);

    begin_case("latch left high by the previous pulse");
    stick_on_stop = 1'b1;
    release_after = 2.5;
    run_pulse(63, 20, 0, 4, 20.3);
    expect_status(1, 0, 0, 20);
    stick_on_stop = 1'b0;
    run_pulse(63, 10, 0, 4, 9.6);
    expect_status(1, 0, 0, 9);

    begin_case("START held high");
    earlier = pulses;
    set_pulse(63, 20, 5, 4, 20.3);
    start = 1'b1;
    tick(150);
    start = 1'b0;
    tick(3);
    expect_pulses(earlier, 1);
    run_pulse(63, 20, 5, 4, 20.3);
    expect_pulses(earlier, 2);

    begin_case("START held through reset");
    earlier = pulses;
    start  = 1'b1;
    rst_n  = 1'b0;
    tick(2);
    rst_n  = 1'b1;
    tick(ReadyClocks + 10);
    expect_pulses(earlier, 0);
    start = 1'b0;

    begin_case("reset in the anodic phase");
    set_pulse(63, 20, 5, 4, -1.0);
    fire();
    tick(30);
    rst_n = 1'b0;
    tick();
    rst_n = 1'b1;
    expect_status(0, 0, 0, 0);
    wait_ready(held);
    run_pulse(63, 20, 5, 4, 20.3);
    expect_status(1, 0, 0, 20);

    begin_case("back-to-back pulses, START toggling");
    earlier       = pulses;
    random_stops = 1'b1;
    set_pulse(9, 4, 0, 3, -1.0);
    for (held = 0; held < 300; held++) begin
      start = ~start;
      tick();
    end
    start = 1'b0;
    wait_idle();
    expect_that(pulses - earlier > 10, $sformatf("%0d pulses", pulses - earlier));

    begin_case("back-to-back pulses, START every fourth clock");
    random_stops = 1'b1;
    set_pulse(9, 2, 1, 255, -1.0);
    for (held = 0; held < 200; held++) begin
      start = held % 4 == 0;
      tick();
    end
    start = 1'b0;
    wait_idle();

    // RANDOM SEQUENCES
    for (int trial = 0; trial < RandomSequences; trial++) begin
      int width;
      int choice;
      begin_case($sformatf("random trial %0d", trial));
      width = (draw(4) == 0) ? draw(256) : 1 + draw(30);
      set_pulse(draw(64), width, (draw(4) == 0) ? draw(256) : draw(8), draw(256), -1.0);
      if (draw(16) == 0) code = 0;
      if (draw(16) == 0) cw = 0;

      choice = draw(20);
      if (choice < 14) stop_after = real'(draw(width + 6)) + fraction();
      else if (choice < 16) random_stops = 1'b1;
      else if (choice < 18) begin
        stuck         = 1'b1;
        release_after = (draw(2) == 0) ? -1.0 : real'(draw(width + 2)) + fraction();
        stop_after    = real'(draw(width + 6)) + fraction();
      end

      if (draw(3) == 0) begin
        abort_from   = draw(width + 12);
        abort_length = 1 + draw(3);
      end
      if (draw(4) == 0) change_at = draw(width + 10);

      choice = draw(10);
      if (choice < 8) begin
        fire();
      end else if (choice == 8) begin
        since_fire = 0;
        start = 1'b1;
        tick(1 + draw(40));
        start = 1'b0;
      end else begin
        random_stops = 1'b1;
        for (held = draw(40); held > 0; held--) begin
          start = draw(2);
          tick();
        end
        start = 1'b0;
      end

      if (draw(50) == 0) begin
        tick(draw(40));
        rst_n = 1'b0;
        tick();
        rst_n = 1'b1;
      end
      wait_idle();
      tick(draw(4));
    end

    tick(2);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("clocks = %0d", clocks);
    $finish(0);
  end

endmodule
