// Wake-up sequencer that times the bias fast-charge pulse and the ready flag on a 16 MHz clock.
`timescale 1ns / 1ps

module fogwake_seq (
    input  clk,
    input  rst_n,
    input  en,
    input  lp,
    output fc,
    output ready
);

  localparam int FC_CYCLES = 12;
  localparam int READY_CYCLES = 28;

  logic       clear_n;
  logic       en_meta;
  logic       en_sync;
  logic       lp_meta;
  logic       lp_sync;
  logic       lp_last;  // lp_sync one cycle later
  logic       restart;
  logic [4:0] count;  // cycles since the synchronised edge, held at READY_CYCLES
  logic [4:0] count_next;
  logic       fc_q;
  logic       ready_q;

  // en low clears every flop outside the lp synchroniser at once. Only en_meta has a constant 1
  // on its D input, so it alone can catch the asynchronous release, and it is the synchroniser's
  // first stage.
  assign clear_n = rst_n & en;

  // ENABLE SYNCHRONISER
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // LOW-POWER SYNCHRONISER
  // Cleared by rst_n alone. lp_meta's D input is not a constant, so a release by en would be a
  // recovery hazard, and lp_sync is then already valid when en_sync rises.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lp_meta <= 1'b0;
      lp_sync <= 1'b0;
      lp_last <= 1'b0;
    end else begin
      lp_meta <= lp;
      lp_sync <= lp_meta;
      lp_last <= lp_sync;
    end

  // A mode change while enabled starts the count again from the enable edge
  assign restart = lp_sync != lp_last;

  // CYCLE COUNT
  always_comb
    if (!en_sync) count_next = '0;
    else if (restart) count_next = 5'd1;
    else if (count == 5'(READY_CYCLES)) count_next = count;
    else count_next = count + 5'd1;

  // OUTPUT FLOPS
  // The outputs take en_sync, never en_meta, so that en_meta drives one flop alone and has
  // the whole period to resolve. fc therefore rises on the edge after en_sync does.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count   <= '0;
      fc_q    <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      count   <= count_next;
      fc_q    <= en_sync && (restart || count < 5'(FC_CYCLES));
      ready_q <= en_sync && !restart && (count == 5'(READY_CYCLES));
    end

  assign fc = fc_q;
  assign ready = ready_q;

endmodule
