// Behavioural reference of the drocal phase sequencer, for the self-checking testbench.

`timescale 1ns / 1ps

module drocal_seq_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       stopped_in,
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

  // Clocks from RST_N to the first START taken, while the storage loop settles
  localparam int WarmUp = 20;

  typedef enum {Warming, Waiting, Releasing, Holding, Sinking, Pausing, Sourcing, Draining} phase_t;

  phase_t phase;
  int     elapsed;       // clocks since the phase began
  int     amplitude;
  int     width;
  int     gap;
  int     margin;
  int     limit;         // anodic clocks allowed
  int     stop_edge;     // anodic edge that first found the latch set, or -1
  bit     clear_seen;    // latch found clear at an anodic edge
  bit     start_before;

  function automatic int smaller(int a, int b);
    return (a < b) ? a : b;
  endfunction

  task automatic enter(phase_t next);
    phase   = next;
    elapsed = 0;
  endtask

  // The entry edge samples the latch as it was in the clock before, so only a clear
  // sample there can arm the stop.
  task automatic begin_anodic();
    enter(Sourcing);
    stop_edge  = -1;
    clear_seen = stopped_in !== 1'b1;
  endtask

  task automatic end_pulse();
    amplitude = 0;
    enter(Waiting);
  endtask

  // ONE CLOCK
  task automatic step();
    bit rising;
    rising       = start === 1'b1 && !start_before;
    start_before = start === 1'b1;

    case (phase)
      // A START edge before the channel is ready runs nothing and is reported as refused.
      Warming: begin
        if (rising) begin
          stopped = 1'b0;
          timeout = 1'b0;
          refused = 1'b1;
          aw      = '0;
        end
        elapsed++;
        if (elapsed == WarmUp) enter(Waiting);
      end

      Waiting:
        if (rising) begin
          stopped = 1'b0;
          timeout = 1'b0;
          refused = 1'b0;
          aw      = '0;
          if (code == 0 || cw == 0) begin
            stopped = 1'b1;
          end else if (code * cw > 63 * 50) begin
            refused = 1'b1;
          end else begin
            amplitude = code;
            width     = cw;
            gap       = ipd;
            margin    = tmo;
            enter(Releasing);
          end
        end

      Releasing, Holding:
        if (abort === 1'b1) begin
          stopped = 1'b1;
          end_pulse();
        end else begin
          enter(phase == Releasing ? Holding : Sinking);
        end

      // The anodic phase may run 1.25 times the cathodic clocks delivered, plus two.
      Sinking: begin
        elapsed++;
        if (abort === 1'b1 || elapsed == width) begin
          limit = elapsed + smaller(margin, elapsed / 4 + 2);
          if (gap == 0) begin_anodic();
          else enter(Pausing);
        end
      end

      Pausing: begin
        elapsed++;
        if (elapsed == gap) begin_anodic();
      end

      // A stop found at edge n ends the pulse at edge n + 2, two clocks of synchronizer.
      // Samples after the limit are ignored, since the source is off there.
      Sourcing, Draining: begin
        elapsed++;
        if (elapsed <= limit && stop_edge < 0) begin
          if (stopped_in !== 1'b1) clear_seen = 1'b1;
          else if (clear_seen) stop_edge = elapsed;
        end

        if (stop_edge >= 0 && elapsed == stop_edge + 2) begin
          stopped = 1'b1;
          aw      = smaller(stop_edge - 1, 255);
          end_pulse();
        end else if (elapsed == limit + 2) begin
          timeout = 1'b1;
          aw      = smaller(limit, 255);
          end_pulse();
        end else if (elapsed == limit) begin
          phase     = Draining;
          amplitude = 0;
        end
      end

      default: ;
    endcase
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        = Warming;
      elapsed      = 0;
      amplitude    = 0;
      start_before = 1'b1;
      stopped      = 1'b0;
      timeout      = 1'b0;
      refused      = 1'b0;
      aw           = '0;
    end else begin
      step();
    end

    busy    = phase != Waiting;
    int_rst = phase == Waiting || phase == Warming;
    th_trk  = phase == Waiting || phase == Warming || phase == Releasing;
    cath    = phase == Sinking;
    anod    = phase == Sourcing;
    code_q  = amplitude;
  end

endmodule
