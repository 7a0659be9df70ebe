// calibration logic bench
`timescale 1ns / 1ps

module husvec_cal_tb;

  localparam real PERIOD_NS = 100.0;
  localparam real CAL_DELAY_NS = 7.0;
  localparam real HOLD_NS = 90.0;
  localparam real BUDGET_NS = 1000.0;
  localparam int  SHOWN_FAILURES = 20;

  typedef enum int {TRACKING, STUCK_LOW, STUCK_HIGH} comparator_mode_t;

  logic       clk = 1'b0;
  logic       clk_cal;
  logic       en = 1'b1;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       done;

  comparator_mode_t comparator_mode = TRACKING;
  real threshold = 16.25;
  real resolve_ns = 0.1;
  real code_changed_at = 0.0;
  real judged_age = 0.0;

  int failures = 0;
  int group_failures = 0;
  int group_searches = 0;
  real group_slowest_ns = 0.0;
  string group_name = "";

  husvec_cal dut (
    .clk  (clk_cal),
    .en   (en),
    .cmp  (cmp),
    .code (code),
    .done (done)
  );

  // 10 MHz clock, falling edges on whole multiples of the period
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // logic clock, the comparator's delayed copy of clk
  assign #(CAL_DELAY_NS) clk_cal = clk;

  // comparator, evaluated on the falling edge of clk and resolved after resolve_ns
  // The half-LSB cell adds half a code once done is high.
  always @(negedge clk) begin
    judged_age = $realtime - code_changed_at;
    case (comparator_mode)
      STUCK_LOW:  cmp <= #(resolve_ns) 1'b0;
      STUCK_HIGH: cmp <= #(resolve_ns) 1'b1;
      default:    cmp <= #(resolve_ns) (real'(code) + (done ? 0.5 : 0.0)) < threshold;
    endcase
  end

  // age of the code that each evaluation judges
  always @(code) code_changed_at = $realtime;

  // check bookkeeping
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      group_failures++;
      if (failures <= SHOWN_FAILURES)
        $display("FAIL %s at %0.3f ns: %s, code %0d, done %b, en %b", group_name, $realtime, what, code, done, en);
    end
  endtask

  task automatic start_group(input string name);
    group_name = name;
    group_failures = 0;
    group_searches = 0;
    group_slowest_ns = 0.0;
  endtask

  task automatic end_group();
    $display("%s: %0d searches, %0d failed checks, slowest en to done %0.1f ns",
             group_name, group_searches, group_failures, group_slowest_ns);
  endtask

  // cleared state whenever en is low
  always @(negedge en) begin
    #0.05;
    check(code === 5'd16 && done === 1'b0, "not cleared at once by en falling");
  end

  always @(negedge clk_cal) begin
    #0.05;
    if (en === 1'b0) check(code === 5'd16 && done === 1'b0, "not held cleared while en is low");
  end

  // comparator decision for a code during the search, with the half-LSB cell off
  function automatic bit below(input int value);
    case (comparator_mode)
      STUCK_LOW:  return 1'b0;
      STUCK_HIGH: return 1'b1;
      default:    return real'(value) < threshold;
    endcase
  endfunction

  // largest code whose Q is below I, or 0 if there is none
  function automatic logic [4:0] best_code();
    logic [4:0] best = 5'd0;
    for (int value = 0; value < 32; value++)
      if (below(value)) best = 5'(value);
    return best;
  endfunction

  // code after a number of decisions, MSB first: the decided bits, then the next trial bit
  function automatic logic [4:0] code_after(input logic [4:0] final_code, input int decisions);
    if (decisions >= 5) return final_code;
    return ((final_code >> (5 - decisions)) << (5 - decisions)) | (5'd1 << (4 - decisions));
  endfunction

  // follow a search from the rise of en, then hold it for five edges after done
  task automatic follow_search(input real rise_time);
    logic [4:0] expected = best_code();
    real done_time = -1.0;
    int decisions;

    for (int edge_count = 1; edge_count <= 12; edge_count++) begin
      @(negedge clk_cal);
      #0.05;
      decisions = edge_count - 2;
      if (decisions < 0) decisions = 0;
      if (decisions > 5) decisions = 5;
      if (edge_count >= 3 && edge_count <= 7)
        check(judged_age >= HOLD_NS, $sformatf("decision %0d judged a code held for only %0.1f ns", decisions, judged_age));
      check(code === code_after(expected, decisions),
            $sformatf("code after %0d decisions is not %0d", decisions, code_after(expected, decisions)));
      check(done === (decisions == 5), $sformatf("done is not %0b after %0d decisions", decisions == 5, decisions));
      if (done === 1'b1 && done_time < 0.0) done_time = $realtime - 0.05;
    end

    check(done_time >= 0.0 && done_time - rise_time <= BUDGET_NS, "done not within 1 us of en");
    if (done_time - rise_time > group_slowest_ns) group_slowest_ns = done_time - rise_time;
    group_searches++;
  endtask

  // raise en some time after a falling edge and follow the search
  task automatic search(input real rise_delay);
    @(negedge clk_cal);
    #(rise_delay);
    en = 1'b1;
    follow_search($realtime);
  endtask

  // end a search and hold en low
  task automatic rest(input real low_time);
    #(10.0);
    en = 1'b0;
    #(low_time);
  endtask

  // search cut by en falling after a number of falling edges, then restarted after low_time
  // No case lets en rise exactly on a falling edge, which simulators order either way.
  task automatic interrupted_search(input int fall_edge, input real fall_delay, input real low_time);
    @(negedge clk_cal);
    #(30.0);
    en = 1'b1;
    repeat (fall_edge) @(negedge clk_cal);
    #(fall_delay);
    en = 1'b0;
    #(low_time);
    en = 1'b1;
    follow_search($realtime);
  endtask

  // en high for less than a whole synchronisation
  task automatic en_high_pulse(input real high_time);
    @(negedge clk_cal);
    #(30.0);
    en = 1'b1;
    #(high_time);
    en = 1'b0;
    #(230.0);
    en = 1'b1;
    follow_search($realtime);
  endtask

  real balances[$];
  real offsets[$];
  real near_edges[$];
  real pulse_widths[$];

  initial begin
    // en falls once after time zero to clear the logic
    #(5.0);
    en = 1'b0;
    #(300.0);

    // balance points from below code 0 to above code 31, and comparator offsets
    for (real balance = -0.75; balance < 32.0; balance += 0.5) balances.push_back(balance);
    balances.push_back(32.25);
    balances.push_back(40.0);
    offsets = '{0.0, -0.4, 0.4};

    // distances of en from a clock edge, and en low pulse widths
    near_edges = '{-0.9, -0.5, -0.1, 0.1, 0.5, 0.9};
    pulse_widths = '{1.0, 20.0, 60.0, 80.0, 99.0, 101.0, 150.0, 300.0, 1000.0};

    // every balance point, en rising between edges
    start_group("balance sweep");
    comparator_mode = TRACKING;
    foreach (offsets[o]) begin
      foreach (balances[b]) begin
        threshold = balances[b] + offsets[o];
        search(30.0);
        rest(300.0);
      end
    end
    end_group();

    // comparator stuck either way, as with no tone
    start_group("no tone");
    for (int step = 0; step < 3; step++) begin
      comparator_mode = STUCK_LOW;
      search(30.0 + 20.0 * step);
      check(code === 5'd0, "stuck-low comparator did not end at code 0");
      rest(300.0);
      comparator_mode = STUCK_HIGH;
      search(30.0 + 20.0 * step);
      check(code === 5'd31, "stuck-high comparator did not end at code 31");
      rest(300.0);
    end
    comparator_mode = TRACKING;
    end_group();

    // en low pulses during the search and after done
    start_group("en pulses");
    threshold = 13.75;
    foreach (pulse_widths[w]) begin
      interrupted_search(4, 10.0, pulse_widths[w]);
      rest(300.0);
      interrupted_search(9, 10.0, pulse_widths[w]);
      rest(300.0);
      interrupted_search(5, 60.0, pulse_widths[w]);
      rest(300.0);
    end
    // en high pulses that end before the first decision
    foreach (pulse_widths[w]) begin
      en_high_pulse(pulse_widths[w] < 250.0 ? pulse_widths[w] : 250.0);
      rest(300.0);
    end
    end_group();

    // en falling at each decision: with its edge, just after, between edges, and just before the next
    start_group("en falling at each decision");
    threshold = 21.25;
    for (int decision = 1; decision <= 5; decision++) begin
      interrupted_search(2 + decision, 0.0, 330.0);
      rest(300.0);
      interrupted_search(2 + decision, 0.5, 40.0);
      rest(300.0);
      interrupted_search(2 + decision, 25.0, 300.0);
      rest(300.0);
      interrupted_search(1 + decision, 99.5, 150.0);
      rest(300.0);
    end
    end_group();

    // en within 1 ns of each clock edge
    // en rises and falls at the same distance from an edge, because the low time is whole periods.
    start_group("en near clock edges");
    for (int step = 0; step < 3; step++) begin
      threshold = 9.25 + 10.0 * step;
      foreach (near_edges[n]) begin
        search(PERIOD_NS + near_edges[n]);
        rest(300.0);
        search(PERIOD_NS / 2.0 + near_edges[n]);
        rest(300.0);
        interrupted_search(4, PERIOD_NS + near_edges[n], 300.0);
        rest(300.0);
        interrupted_search(4, PERIOD_NS / 2.0 + near_edges[n], 300.0);
        rest(300.0);
        interrupted_search(8, PERIOD_NS + near_edges[n], 300.0);
        rest(300.0);
        interrupted_search(8, PERIOD_NS / 2.0 + near_edges[n], 200.0);
        rest(300.0);
      end
    end
    end_group();

    // comparator that resolves late, up to just before the logic clock edge
    start_group("late comparator");
    foreach (offsets[o]) begin
      for (int step = 0; step < 4; step++) begin
        resolve_ns = 0.5 + 2.0 * step;
        threshold = 4.75 + 7.0 * step + offsets[o];
        search(30.0);
        rest(300.0);
        search(PERIOD_NS / 2.0 - 0.5);
        rest(300.0);
      end
    end
    resolve_ns = 0.1;
    end_group();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
