// calibration logic reset test
`timescale 1ns / 1ps

module husvec_cal_reset;

  localparam real HALF_PERIOD_NS = 50.0;
  localparam int  CASES = 8;

  // one instance for each case, so that each starts from power-up
  logic       clk [CASES];
  logic       en [CASES];
  logic       cmp [CASES];
  logic [4:0] code [CASES];
  logic       done [CASES];

  int unknown_outputs = 0;
  int case_checks = 0;
  int case_unknown = 0;

  for (genvar index = 0; index < CASES; index++) begin : instances
    husvec_cal dut (
      .clk  (clk[index]),
      .en   (en[index]),
      .cmp  (cmp[index]),
      .code (code[index]),
      .done (done[index])
    );
  end

  // Icarus 13 can call a concatenation of array elements unknown when it is not, so the outputs
  // are copied to one vector first.
  task automatic check_known(input int index, input string what);
    logic [5:0] outputs;
    #0.05;
    outputs = {code[index], done[index]};
    case_checks++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      case_unknown++;
      $display("UNKNOWN case %0d at %0.3f ns %s: code %b, done %b", index, $realtime, what, code[index], done[index]);
    end
  endtask

  // clock edges with a check after each
  // The comparator toggles on each rising edge once en has risen, so both decisions occur.
  task automatic clock_edges(input int index, input int count, input string what);
    repeat (count) begin
      #(HALF_PERIOD_NS);
      clk[index] = ~clk[index];
      if (clk[index] === 1'b1 && en[index] === 1'b1) cmp[index] = ~cmp[index];
      check_known(index, $sformatf("after a clock edge, %s", what));
    end
  endtask

  task automatic start_case(input int index, input logic clock_level);
    clk[index] = clock_level;
    cmp[index] = 1'bx;
    case_checks = 0;
    case_unknown = 0;
  endtask

  task automatic end_case(input int index, input string name);
    $display("case %0d, %s: %0d checks, %0d unknown", index, name, case_checks, case_unknown);
  endtask

  // en rises with a known comparator and the search runs to done, then en falls again
  task automatic search_and_clear(input int index);
    #(20.0);
    cmp[index] = 1'b1;
    en[index] = 1'b1;
    check_known(index, "after en rose");
    clock_edges(index, 20, "searching");
    en[index] = 1'b0;
    check_known(index, "after en fell");
    clock_edges(index, 4, "en low");
  endtask

  // check through a stopped clock, then start the clock for a search and a clear
  task automatic stopped_then_search(input int index);
    repeat (3) begin
      #(300.0);
      check_known(index, "with the clock stopped");
    end
    clock_edges(index, 12, "en low");
    search_and_clear(index);
  endtask

  // en low before any clock edge, held through a stopped clock, then the clock starts
  task automatic en_low_first(input int index, input logic clock_level);
    start_case(index, clock_level);
    en[index] = 1'bx;
    #(2.0);
    en[index] = 1'b0;
    check_known(index, "after en fell");
    stopped_then_search(index);
    end_case(index, $sformatf("clk starting %0b, en low before any clock edge", clock_level));
  endtask

  // en high at power-up with the clock running, then en falls between edges
  task automatic en_high_first(input int index, input logic clock_level);
    start_case(index, clock_level);
    en[index] = 1'b1;
    cmp[index] = 1'b0;
    repeat (5) begin
      #(HALF_PERIOD_NS);
      clk[index] = ~clk[index];
    end
    #(20.0);
    en[index] = 1'b0;
    check_known(index, "after en fell");
    clock_edges(index, 12, "en low");
    search_and_clear(index);
    end_case(index, $sformatf("clk starting %0b, en high at power-up", clock_level));
  endtask

  // en falls while the clock is stopped, and stays known until the clock starts
  task automatic clock_stopped(input int index, input logic clock_level);
    start_case(index, clock_level);
    en[index] = 1'b1;
    #(10.0);
    en[index] = 1'b0;
    check_known(index, "after en fell");
    stopped_then_search(index);
    end_case(index, $sformatf("clk stopped at %0b when en fell", clock_level));
  endtask

  // en falls in the same time step as a clock edge, at power-up
  task automatic en_with_edge(input int index, input logic clock_level);
    start_case(index, clock_level);
    en[index] = 1'b1;
    #(HALF_PERIOD_NS);
    clk[index] = ~clk[index];
    en[index] = 1'b0;
    check_known(index, "after en fell with a clock edge");
    clock_edges(index, 12, "en low");
    search_and_clear(index);
    end_case(index, $sformatf("en falling with a clock edge to %0b", ~clock_level));
  endtask

  initial begin
    en_low_first(0, 1'b0);
    en_low_first(1, 1'b1);
    en_high_first(2, 1'b0);
    en_high_first(3, 1'b1);
    clock_stopped(4, 1'b0);
    clock_stopped(5, 1'b1);
    en_with_edge(6, 1'b1);
    en_with_edge(7, 1'b0);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
