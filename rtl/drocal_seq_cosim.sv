// Sequencer with vector ports in a fixed order, for ngspice's d_cosim.

`timescale 1ns / 1ps

// ngspice's Icarus shim passes at most 32 bits of a port, so the inputs take two vectors.
module drocal_seq_cosim (
    input  logic [4:0]  strobe,    // clk, rst_n, start, abort, stopped_in
    input  logic [29:0] setting,   // code, cw, ipd, tmo
    output logic [21:0] status
);

  drocal_seq seq (
      .clk       (strobe[4]),
      .rst_n     (strobe[3]),
      .start     (strobe[2]),
      .abort     (strobe[1]),
      .stopped_in(strobe[0]),
      .code      (setting[29:24]),
      .cw        (setting[23:16]),
      .ipd       (setting[15:8]),
      .tmo       (setting[7:0]),
      .cath      (status[21]),
      .anod      (status[20]),
      .int_rst   (status[19]),
      .th_trk    (status[18]),
      .busy      (status[17]),
      .stopped   (status[16]),
      .timeout   (status[15]),
      .refused   (status[14]),
      .code_q    (status[13:8]),
      .aw        (status[7:0])
  );

endmodule
