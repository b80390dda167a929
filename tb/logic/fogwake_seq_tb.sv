`timescale 1ns / 1ps

module fogwake_seq_tb;

  localparam real PERIOD = 62.5;  // 16 MHz
  localparam int LATENCY = 3;  // edges from en to fc: two synchroniser flops, then the output flop
  localparam int FC_CYCLES = 12;
  localparam int READY_CYCLES = 28;
  localparam int SEED = 7;
  localparam int RANDOM_STEPS = 600;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic en;
  logic lp;
  wire  fc;
  wire  ready;

  int   seed = SEED;
  int   cycles = 0;
  int   events = 0;
  int   mismatches = 0;

  real  phases[6] = '{0.02, 2.0, 15.6, 30.0, 47.0, 62.44};  // en rise after a clock edge, ns
  int   drops[6] = '{7, 13, 14, 22, 30, 31};  // en drops for 15 ns in the cycle after this edge
  int   switches[14] = '{1, 2, 3, 4, 8, 13, 14, 15, 16, 22, 29, 30, 31, 32};  // lp moves in the cycle after this edge
  real  gaps[10] = '{0.0, 0.5, 12.0, 40.0, 62.0, 70.0, 125.0, 140.0, 187.5, 250.0};  // ns between lp and en moves

  fogwake_seq dut (.clk(clk), .rst_n(rst_n), .en(en), .lp(lp), .fc(fc), .ready(ready));

  // CLOCK
  // A stopped clock finishes the period it is in, so it rests low
  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // REFERENCE MODEL
  // lp is sampled at each clock edge. Two samples in a row that differ restart the count two
  // edges after the later one, at the point where an enable first raises fc.
  int         edges = 0;  // clock edges since rst_n and en were both last high, or since a restart
  logic [2:0] lp_seen = '0;  // lp at the last three clock edges, the newest in bit 0
  wire        mode_change = lp_seen[1] != lp_seen[2];

  always @(posedge clk or negedge rst_n)
    if (!rst_n) lp_seen <= '0;
    else lp_seen <= {lp_seen[1:0], lp};

  always @(posedge clk or negedge rst_n or negedge en)
    if (!rst_n || !en) edges <= 0;
    else if (edges >= LATENCY - 1 && mode_change) edges <= LATENCY;
    else if (edges < LATENCY + READY_CYCLES) edges <= edges + 1;

  wire model_fc = edges >= LATENCY && edges < LATENCY + FC_CYCLES;
  wire model_ready = edges >= LATENCY + READY_CYCLES;

  // CHECKS
  task automatic check(input string where);
    if (fc !== model_fc || ready !== model_ready) begin
      mismatches++;
      $display("mismatch at %0.3f ns (%s): fc %b expected %b, ready %b expected %b",
               $realtime, where, fc, model_fc, ready, model_ready);
    end
  endtask

  always @(posedge clk) begin
    #1 check("cycle");
    cycles++;
  end

  // en and rst_n clear at once and lp must not act at once, so the outputs are checked 1 ps after
  // each move with no clock edge between
  always @(en or rst_n or lp) begin
    #0.001 check("clear");
    events++;
  end

  // STIMULUS HELPERS
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // en, lp and rst_n never move on a clock edge or on a check, because the zero-delay race there has no defined answer
  function automatic real clear_of_edges(input real offset);
    real position;
    position = offset - PERIOD * $floor(offset / PERIOD);
    if (position < 0.01 || position > PERIOD - 0.01 || (position > 0.99 && position < 1.01)) return offset + 0.2;
    return offset;
  endfunction

  task automatic at_phase(input real phase);
    @(posedge clk);
    #(clear_of_edges(phase));
  endtask

  task automatic pulse_en(input real phase, input real width);
    @(posedge clk);
    #(clear_of_edges(phase));
    en = !en;
    #(clear_of_edges(phase + width) - clear_of_edges(phase));
    en = !en;
  endtask

  task automatic pulse_lp(input real phase, input real width);
    @(posedge clk);
    #(clear_of_edges(phase));
    lp = !lp;
    #(clear_of_edges(phase + width) - clear_of_edges(phase));
    lp = !lp;
  endtask

  // lp moves at the phase and en gap ns later, or the other way round; a gap of 0 moves both at once
  task automatic move_both(input real phase, input real gap, input bit en_first);
    @(posedge clk);
    #(clear_of_edges(phase));
    if (en_first) en = !en;
    else lp = !lp;
    #(clear_of_edges(phase + gap) - clear_of_edges(phase));
    if (en_first) lp = !lp;
    else en = !en;
  endtask

  task automatic pulse_rst(input real phase, input real width);
    @(posedge clk);
    #(clear_of_edges(phase));
    rst_n = 1'b0;
    #(clear_of_edges(phase + width) - clear_of_edges(phase));
    rst_n = 1'b1;
  endtask

  task automatic wake(input real phase, input int length);
    at_phase(phase);
    en = 1'b1;
    wait_cycles(length);
    at_phase(20.0);
    en = 1'b0;
    wait_cycles(3);
  endtask

  task automatic stop_clock;
    clock_on = 1'b0;
    #(PERIOD);
  endtask

  task automatic idle(input int steps);
    repeat (steps) begin
      #10 check("stopped");
      events++;
    end
  endtask

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // WATCHDOG
  initial begin
    #5ms;
    $display("logic bench timed out at %0.3f ns", $realtime);
    $fatal(1);
  end

  // SEQUENCE
  initial begin
    // reset with no clock, then with the clock
    // The inputs leave x 1 ns in, so that the flops see the clear as an edge.
    #1;
    rst_n = 1'b0;
    en = 1'b0;
    lp = 1'b0;
    idle(20);
    clock_on = 1'b1;
    wait_cycles(5);
    at_phase(20.0);
    rst_n = 1'b1;
    wait_cycles(5);

    // full wake-up at several phases of en, every other one straight into lp
    foreach (phases[i]) begin
      at_phase(30.0);
      lp = i % 2;
      wait_cycles(4);
      wake(phases[i], 40);
    end

    // lp moves with ready high, in both directions, at several phases
    at_phase(10.0);
    en = 1'b1;
    wait_cycles(40);
    foreach (phases[i]) begin
      at_phase(phases[i]);
      lp = !lp;
      wait_cycles(40);
    end

    // lp moves during fc, on its last cycle, between fc and ready, and as ready rises
    foreach (switches[i]) begin
      at_phase(45.0);
      lp = !lp;
      wait_cycles(switches[i] - 1);
      at_phase(phases[i % 6]);
      lp = !lp;
      wait_cycles(40);
    end

    // two moves one cycle apart, and pulses that cross no edge and one edge
    at_phase(20.0);
    lp = !lp;
    wait_cycles(6);
    at_phase(33.0);
    lp = !lp;
    wait_cycles(1);
    at_phase(33.0);
    lp = !lp;
    wait_cycles(40);
    pulse_lp(10.0, 40.0);
    wait_cycles(40);
    pulse_lp(50.0, 30.0);
    wait_cycles(40);
    pulse_lp(20.0, 20.0);
    wait_cycles(8);
    pulse_lp(61.0, 62.0);
    wait_cycles(40);
    at_phase(20.0);
    en = 1'b0;
    wait_cycles(3);

    // lp moves while en is low, then en rises with lp unchanged
    at_phase(12.0);
    lp = !lp;
    wait_cycles(3);
    pulse_lp(40.0, 80.0);
    wait_cycles(3);
    at_phase(25.0);
    en = 1'b1;
    wait_cycles(40);
    at_phase(20.0);
    en = 1'b0;
    wait_cycles(3);

    // lp moves just before en rises, in the same cycle, together with it, and just after it
    foreach (gaps[i]) begin
      move_both(phases[i % 6], gaps[i], 1'b0);
      wait_cycles(40);
      at_phase(20.0);
      en = 1'b0;
      wait_cycles(3);
      move_both(phases[(i + 3) % 6], gaps[i], 1'b1);
      wait_cycles(40);
      at_phase(20.0);
      en = 1'b0;
      wait_cycles(3);
    end

    // lp and en fall together, and en falls as the restart is due
    at_phase(30.0);
    en = 1'b1;
    wait_cycles(40);
    at_phase(15.0);
    lp = !lp;
    en = 1'b0;
    wait_cycles(5);
    at_phase(30.0);
    en = 1'b1;
    wait_cycles(40);
    at_phase(15.0);
    lp = !lp;
    wait_cycles(2);
    at_phase(15.0);
    en = 1'b0;
    wait_cycles(3);

    // en pulses shorter than a period, between edges and across one
    pulse_en(20.0, 10.0);
    wait_cycles(4);
    pulse_en(50.0, 30.0);
    wait_cycles(4);
    pulse_en(2.0, 60.0);
    wait_cycles(4);
    pulse_en(61.0, 62.0);
    wait_cycles(4);

    // en low during fc, on the last fc cycle, between fc and ready, and as ready rises
    foreach (drops[i]) begin
      at_phase(10.0);
      en = 1'b1;
      wait_cycles(drops[i] - 1);
      pulse_en(25.0, 15.0);
      wait_cycles(40);
      at_phase(40.0);
      en = 1'b0;
      wait_cycles(2);
    end

    // rst_n during fc with no edge, between fc and ready over edges, and with ready high
    lp = 1'b1;
    at_phase(5.0);
    en = 1'b1;
    wait_cycles(8);
    pulse_rst(12.0, 30.0);
    wait_cycles(20);
    pulse_rst(40.0, 3 * PERIOD);
    wait_cycles(40);
    pulse_rst(33.0, 10.0);
    wait_cycles(35);
    at_phase(20.0);
    en = 1'b0;
    wait_cycles(2);

    // lp moves just after a reset, during one and just before its release, with en high
    at_phase(5.0);
    en = 1'b1;
    wait_cycles(40);
    pulse_rst(10.0, 3 * PERIOD);
    at_phase(12.0);
    lp = !lp;
    wait_cycles(40);
    at_phase(8.0);
    rst_n = 1'b0;
    wait_cycles(2);
    at_phase(30.0);
    lp = !lp;
    wait_cycles(1);
    at_phase(30.0);
    lp = !lp;
    at_phase(50.0);
    rst_n = 1'b1;
    wait_cycles(40);
    at_phase(20.0);
    en = 1'b0;
    wait_cycles(2);

    // en held high through reset, released at two phases
    at_phase(15.0);
    rst_n = 1'b0;
    en = 1'b1;
    wait_cycles(4);
    at_phase(61.5);
    rst_n = 1'b1;
    wait_cycles(35);
    at_phase(3.0);
    rst_n = 1'b0;
    wait_cycles(2);
    at_phase(30.0);
    rst_n = 1'b1;
    wait_cycles(35);
    at_phase(20.0);
    en = 1'b0;
    wait_cycles(2);

    // en high with no clock, then the clock restarts
    stop_clock();
    en = 1'b1;
    idle(100);
    clock_on = 1'b1;
    wait_cycles(40);
    at_phase(20.0);
    en = 1'b0;
    wait_cycles(2);

    // clock stopped during fc and with ready high, en dropped while it is stopped
    at_phase(20.0);
    en = 1'b1;
    wait_cycles(6);
    stop_clock();
    idle(30);
    en = 1'b0;
    idle(10);
    en = 1'b1;
    idle(10);
    clock_on = 1'b1;
    wait_cycles(40);

    // lp moved while the clock is stopped, once and there and back
    stop_clock();
    idle(10);
    lp = !lp;
    idle(10);
    clock_on = 1'b1;
    wait_cycles(40);
    stop_clock();
    lp = !lp;
    idle(10);
    lp = !lp;
    idle(10);
    clock_on = 1'b1;
    wait_cycles(40);
    stop_clock();
    idle(20);
    en = 1'b0;
    idle(10);
    rst_n = 1'b0;
    idle(5);
    rst_n = 1'b1;
    clock_on = 1'b1;
    wait_cycles(4);

    // long enable
    at_phase(44.0);
    en = 1'b1;
    wait_cycles(600);
    at_phase(50.0);
    en = 1'b0;
    wait_cycles(3);

    // random segments, fixed seed
    repeat (RANDOM_STEPS) begin
      case (draw(12))
        0, 1, 2: begin
          at_phase(2.0 + draw(5900) / 100.0);
          en = !en;
          wait_cycles(1 + draw(40));
        end
        3: pulse_en(2.0 + draw(5900) / 100.0, 0.5 + draw(15000) / 100.0);
        4: pulse_rst(2.0 + draw(5900) / 100.0, 0.5 + draw(15000) / 100.0);
        5: begin
          at_phase(2.0 + draw(5900) / 100.0);
          en = 1'b1;
          wait_cycles(LATENCY + READY_CYCLES + draw(6));
        end
        6: begin
          at_phase(2.0 + draw(5900) / 100.0);
          stop_clock();
          idle(1 + draw(40));
          if (draw(2)) en = !en;
          idle(1 + draw(10));
          clock_on = 1'b1;
          wait_cycles(1 + draw(20));
        end
        7, 8: begin
          at_phase(2.0 + draw(5900) / 100.0);
          lp = !lp;
          wait_cycles(1 + draw(40));
        end
        9: pulse_lp(2.0 + draw(5900) / 100.0, 0.5 + draw(15000) / 100.0);
        10: begin
          move_both(2.0 + draw(5900) / 100.0, draw(3) ? 0.5 + draw(20000) / 100.0 : 0.0, draw(2));
          wait_cycles(1 + draw(40));
        end
        default: wait_cycles(1 + draw(20));
      endcase
    end

    at_phase(20.0);
    en = 1'b0;
    wait_cycles(3);
    $display("logic bench done: %0d cycles, %0d event checks, %0d mismatches", cycles, events, mismatches);
    $finish(0);
  end

endmodule
