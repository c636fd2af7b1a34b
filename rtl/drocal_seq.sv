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

  typedef enum logic [2:0] {
    Idle,
    Release,
    Hold,
    Cathodic,
    Gap,
    Anodic
  } state_t;

  state_t      state, state_next;
  logic [7:0]  width_q;
  logic [7:0]  gap_q;
  logic [8:0]  limit_q;
  logic [8:0]  count;
  logic [1:0]  stop_sync;
  logic [13:0] charge;
  logic        accept;
  logic        stop_seen;
  logic        time_up;

  assign charge    = code * cw;
  assign accept    = start && code != '0 && cw != '0 && charge <= MaxCharge;
  assign stop_seen = stop_sync[1];
  assign time_up   = count + 1'b1 >= limit_q;

  // STOP SYNCHRONIZER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stop_sync <= 2'b00;
    else stop_sync <= {stop_sync[0], stopped_in};
  end

  // NEXT STATE
  always_comb begin
    state_next = state;
    case (state)
      Idle:    if (accept) state_next = Release;
      Release: if (abort) state_next = Idle; else state_next = Hold;
      Hold:    if (abort) state_next = Idle; else state_next = Cathodic;
      Cathodic:
        if (abort || count + 1'b1 >= {1'b0, width_q}) begin
          if (gap_q == '0) state_next = Anodic;
          else state_next = Gap;
        end
      Gap:     if (count + 1'b1 >= {1'b0, gap_q}) state_next = Anodic;
      Anodic:  if (stop_seen || time_up) state_next = Idle;
      default: state_next = Idle;
    endcase
  end

  // STATE AND COUNT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Idle;
      count <= '0;
    end else begin
      state <= state_next;
      count <= (state_next != state) ? '0 : count + 1'b1;
    end
  end

  // PULSE SETTINGS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q  <= '0;
      width_q <= '0;
      gap_q   <= '0;
      limit_q <= '0;
    end else if (state == Idle && accept) begin
      code_q  <= code;
      width_q <= cw;
      gap_q   <= ipd;
      limit_q <= {1'b0, cw} + {1'b0, tmo};
    end else if (state_next == Idle) begin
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
    end else if (state == Idle && start) begin
      stopped <= !accept && (code == '0 || cw == '0);
      timeout <= 1'b0;
      refused <= !accept && code != '0 && cw != '0;
      aw      <= '0;
    end else if ((state == Release || state == Hold) && abort) begin
      stopped <= 1'b1;
    end else if (state == Anodic && stop_seen) begin
      stopped <= 1'b1;
      aw      <= (count > 9'd255) ? 8'd255 : count[7:0];
    end else if (state == Anodic && time_up) begin
      timeout <= 1'b1;
      aw      <= (limit_q > 9'd255) ? 8'd255 : limit_q[7:0];
    end
  end

  // OUTPUTS
  // Registered from the next state, so no decode glitch reaches the analog switches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      int_rst <= 1'b1;
      th_trk  <= 1'b1;
      cath    <= 1'b0;
      anod    <= 1'b0;
    end else begin
      busy    <= state_next != Idle;
      int_rst <= state_next == Idle;
      th_trk  <= state_next == Idle || state_next == Release;
      cath    <= state_next == Cathodic;
      anod    <= state_next == Anodic;
    end
  end

endmodule
