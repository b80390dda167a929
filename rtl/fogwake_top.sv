// Amplifier core beside its wake-up sequencer, as the SoC netlist places them.
`timescale 1ns / 1ps

module fogwake_top (
    inout  vdd,
    inout  vss,
    input  rf_in,
    inout  rf_src,
    output rf_out,
    input  clk,
    input  rst_n,
    input  en,
    input  lp,
    output ready
);

  wire fc;

  fogwake_seq sequencer (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .lp   (lp),
      .fc   (fc),
      .ready(ready)
  );

  fogwake_core core (
      .vdd   (vdd),
      .vss   (vss),
      .rf_in (rf_in),
      .rf_src(rf_src),
      .rf_out(rf_out),
      .en    (en),
      .fc    (fc),
      .lp    (lp)
  );

endmodule
