`timescale 1ns / 1ps

module fogwake_seq_reset_tb;

  localparam real HALF = 31.25;  // 16 MHz
  localparam real STEP = 10.0;  // sample points at 3 ns + 10 ns steps, never on a clock edge
  localparam int CASES = 8;
  localparam int LISTED = 10;  // unknowns printed one by one

  logic             clk = 1'b0;
  logic [CASES-1:0] clock_on;
  logic [CASES-1:0] rst_n;
  logic [CASES-1:0] en;
  logic [CASES-1:0] lp;
  wire  [CASES-1:0] fc;
  wire  [CASES-1:0] ready;

  int               samples = 0;
  int               unknowns = 0;

  always #(HALF) clk = !clk;

  // ONE SEQUENCER FOR EACH CASE
  // Bit 0 of the case runs the clock during reset, bit 1 holds en high and bit 2 holds lp high,
  // so every combination starts from the power-up x state. clock_on moves only while clk is low.
  for (genvar i = 0; i < CASES; i++) begin : cases
    fogwake_seq dut (.clk(clk & clock_on[i]), .rst_n(rst_n[i]), .en(en[i]), .lp(lp[i]), .fc(fc[i]),
                     .ready(ready[i]));
  end

  // SAMPLES
  task automatic sample;
    for (int i = 0; i < CASES; i++) begin
      if ($isunknown(fc[i])) unknowns++;
      if ($isunknown(ready[i])) unknowns++;
      if (($isunknown(fc[i]) || $isunknown(ready[i])) && unknowns <= LISTED)
        $display("unknown at %0.3f ns: case %0d, fc %b, ready %b", $realtime, i, fc[i], ready[i]);
    end
    samples++;
  endtask

  initial begin
    #3;
    forever begin
      sample();
      #(STEP);
    end
  end

  // SEQUENCE
  // The inputs leave x 1 ns in, so that the flops see the reset as an edge.
  initial begin
    #1;
    rst_n = '0;
    en = 8'b11001100;
    lp = 8'b11110000;
    clock_on = 8'b10101010;

    // released with each case's en, lp and clock, then every case woken
    #1000 rst_n = '1;
    #2500 clock_on = '1;
    en = '1;

    // lp changed with ready high, then reset again with ready high, half the cases with no clock
    #2500 lp = ~lp;
    #2500 clock_on = 8'b10101010;
    rst_n = '0;
    #1000 rst_n = '1;
    clock_on = '1;

    // lp changed while disabled
    #2500 en = '0;
    #500 lp = ~lp;
    #500;
    $display("reset test done: %0d samples, %0d unknown outputs", samples, unknowns);
    $finish(0);
  end

endmodule
