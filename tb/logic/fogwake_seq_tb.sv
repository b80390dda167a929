`timescale 1ns / 1ps

module fogwake_seq_tb;

  localparam real PERIOD = 62.5;  // 16 MHz
  localparam int LATENCY = 3;  // edges from en to fc: two synchroniser flops, then the output flop
  localparam int FC_CYCLES = 12;
  localparam int READY_CYCLES = 28;
  localparam int SEED = 7;
  localparam int RANDOM_STEPS = 400;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic en;
  wire  fc;
  wire  ready;

  int   seed = SEED;
  int   cycles = 0;
  int   events = 0;
  int   mismatches = 0;

  real  phases[6] = '{0.02, 2.0, 15.6, 30.0, 47.0, 62.44};  // en rise after a clock edge, ns
  int   drops[6] = '{7, 13, 14, 22, 30, 31};  // en drops for 15 ns in the cycle after this edge

  fogwake_seq dut (.clk(clk), .rst_n(rst_n), .en(en), .fc(fc), .ready(ready));

  // CLOCK
  // A stopped clock finishes the period it is in, so it rests low
  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // REFERENCE MODEL
  int edges = 0;  // clock edges since rst_n and en were both last high

  always @(posedge clk or negedge rst_n or negedge en)
    if (!rst_n || !en) edges <= 0;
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

  // en and rst_n clear at once, so the outputs are checked 1 ps after each move with no clock edge between
  always @(en or rst_n) begin
    #0.001 check("clear");
    events++;
  end

  // STIMULUS HELPERS
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // en and rst_n never move on a clock edge or on a check, because the zero-delay race there has no defined answer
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
    idle(20);
    clock_on = 1'b1;
    wait_cycles(5);
    at_phase(20.0);
    rst_n = 1'b1;
    wait_cycles(5);

    // full wake-up at several phases of en
    foreach (phases[i]) wake(phases[i], 40);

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
      case (draw(8))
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
