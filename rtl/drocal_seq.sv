// Phase sequencer of the drocal stimulator channel.

`timescale 1ns / 1ps

module drocal_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       stopped_in,  // stop latch state, asynchronous
    input  logic [5:0] code,
    input  logic [7:0] cw,
    input  logic [7:0] ipd,
    input  logic [7:0] tmo,
    output logic       cath,
    output logic       anod,
    output logic       int_rst,
    output logic       th_trk,
    output logic [5:0] code_q,
    output logic       busy,
    output logic       stopped,
    output logic       timeout,
    output logic       refused,
    output logic [7:0] aw
);

  // Largest charge the integrator holds, in LSB-clocks
  localparam int unsigned MaxCharge = 63 * 50;

  // Clocks after RST_N before the first START is taken. The comparator's storage loop
  // brings VH from the VDD rail to its stored level in 12.0 us at ss (vh_startup).
  localparam int unsigned ReadyClocks = 20;

  // Drain follows an anodic phase ended by its limit. The source is already off there, and
  // the state waits the synchronizer's two clocks for a stop latched just before the limit.
  // Starting follows reset: idle, with BUSY high, until the storage loop has settled.
  typedef enum logic [2:0] {
    Starting,
    Idle,
    Release,
    Hold,
    Cathodic,
    Gap,
    Anodic,
    Drain
  } state_t;

  state_t      state, state_next;
  logic [7:0]  width_q;
  logic [7:0]  gap_q;
  logic [7:0]  tmo_q;
  logic [8:0]  limit_q;      // anodic clocks allowed
  logic [8:0]  count;
  logic [1:0]  stop_sync;
  logic        armed;
  logic        start_q;
  logic [13:0] charge;
  logic        launch;
  logic        skip;
  logic        refuse;
  logic        stop_seen;
  logic [8:0]  delivered;    // cathodic clocks, at the cathodic exit
  logic [8:0]  headroom;
  logic [8:0]  limit_next;
  logic [7:0]  code_known;
  logic [7:0]  width_known;
  logic [7:0]  gap_known;
  logic [7:0]  tmo_known;

  assign charge    = code * cw;
  assign stop_seen = stop_sync[1] && armed;

  // START EDGE
  // Inputs reach registers only through if/else on constants, since Icarus takes the else
  // branch of an unknown condition. An unknown input then leaves no output unknown.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_q <= 1'b1;  // no pulse from a START held through reset
    else if (start) start_q <= 1'b1;
    else start_q <= 1'b0;
  end

  always_comb begin
    launch = 1'b0;
    skip   = 1'b0;
    refuse = 1'b0;
    if (state == Starting && start && !start_q) begin
      refuse = 1'b1;
    end else if (state == Idle && start && !start_q) begin
      if (code != '0 && cw != '0) begin
        if (charge <= MaxCharge) launch = 1'b1;
        else refuse = 1'b1;
      end else begin
        skip = 1'b1;
      end
    end
  end

  // STOP SYNCHRONIZER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stop_sync <= 2'b00;
    end else begin
      stop_sync[1] <= stop_sync[0];
      if (stopped_in) stop_sync[0] <= 1'b1;
      else stop_sync[0] <= 1'b0;
    end
  end

  // STOP ARMING
  // A latch already set when the anodic phase starts is stale (stuck, or left from the last
  // pulse). A stop counts only after the latch has been seen clear in this anodic phase.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) armed <= 1'b0;
    else if (state != Anodic && state != Drain) armed <= 1'b0;
    else if (count != '0 && !stop_sync[1]) armed <= 1'b1;
  end

  // ANODIC LIMIT
  // The bound follows the cathodic width delivered, which ABORT can shorten.
  assign delivered  = count + 1'b1;
  assign headroom   = {2'b00, delivered[8:2]} + 9'd2;
  assign limit_next = delivered + ((tmo_q < headroom) ? tmo_q : headroom);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) limit_q <= '0;
    else if (state == Cathodic && state_next != Cathodic) limit_q <= limit_next;
  end

  // NEXT STATE
  always_comb begin
    state_next = state;
    case (state)
      Starting: if (count + 1'b1 >= ReadyClocks) state_next = Idle;
      Idle:    if (launch) state_next = Release;
      Release: if (abort) state_next = Idle; else state_next = Hold;
      Hold:    if (abort) state_next = Idle; else state_next = Cathodic;
      Cathodic:
        if (abort || count + 1'b1 >= {1'b0, width_q}) begin
          if (gap_q == '0) state_next = Anodic;
          else state_next = Gap;
        end
      Gap:     if (count + 1'b1 >= {1'b0, gap_q}) state_next = Anodic;
      Anodic:
        if (stop_seen) state_next = Idle;
        else if (count + 1'b1 >= limit_q) state_next = Drain;
      Drain:   if (stop_seen || count + 1'b1 >= limit_q + 2'd2) state_next = Idle;
      default: state_next = Idle;
    endcase
  end

  // STATE AND COUNT
  // The count runs on from Anodic into Drain, so AW is the count less two in both.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Starting;
      count <= '0;
    end else begin
      state <= state_next;
      if (state_next != state && state_next != Drain) count <= '0;
      else if (state != Idle) count <= count + 1'b1;
    end
  end

  // PULSE SETTINGS
  // Unknown bits load as 0
  function automatic logic [7:0] known(input logic [7:0] value);
    for (int i = 0; i < 8; i++) begin
      if (value[i]) known[i] = 1'b1;
      else known[i] = 1'b0;
    end
  endfunction

  assign code_known  = known({2'b00, code});
  assign width_known = known(cw);
  assign gap_known   = known(ipd);
  assign tmo_known   = known(tmo);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q  <= '0;
      width_q <= '0;
      gap_q   <= '0;
      tmo_q   <= '0;
    end else if (launch) begin
      code_q  <= code_known[5:0];
      width_q <= width_known;
      gap_q   <= gap_known;
      tmo_q   <= tmo_known;
    end else if (state_next == Idle || state_next == Drain) begin
      code_q <= '0;
    end
  end

  // STATUS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stopped <= 1'b0;
      timeout <= 1'b0;
      refused <= 1'b0;
      aw      <= '0;
    end else if (launch || skip || refuse) begin
      stopped <= skip;
      timeout <= 1'b0;
      refused <= refuse;
      aw      <= '0;
    end else if ((state == Release || state == Hold) && abort) begin
      stopped <= 1'b1;
    end else if ((state == Anodic || state == Drain) && stop_seen) begin
      stopped <= 1'b1;
      aw      <= (count > 9'd257) ? 8'd255 : 8'(count - 2'd2);
    end else if (state == Drain && state_next == Idle) begin
      timeout <= 1'b1;
      aw      <= (limit_q > 9'd255) ? 8'd255 : limit_q[7:0];
    end
  end

  // OUTPUTS
  // Registered from the next state, so no decode glitch reaches the analog switches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b1;
      int_rst <= 1'b1;
      th_trk  <= 1'b1;
      cath    <= 1'b0;
      anod    <= 1'b0;
    end else begin
      busy    <= state_next != Idle;
      int_rst <= state_next == Idle || state_next == Starting;
      th_trk  <= state_next == Idle || state_next == Starting || state_next == Release;
      cath    <= state_next == Cathodic;
      anod    <= state_next == Anodic;
    end
  end

endmodule
