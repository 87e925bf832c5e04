// erdcell reset test

`timescale 1ns / 1ps

module reset_test;

  localparam int WORDS = 16;
  localparam int ADDRESS_BITS = $clog2(WORDS);
  localparam real VDD = 1.2;
  localparam real PERIOD_NS = 10.0;
  localparam real INPUT_DELAY_NS = 0.4;
  localparam int  REPORTS = 20;

  logic                    clk = 1'b0;
  logic                    rst_n = 1'b0;
  logic                    ce = 1'bx;
  logic                    we = 1'bx;
  logic [ADDRESS_BITS-1:0] a = 'x;
  logic [15:0]             d = 'x;
  wire  [15:0]             q;
  bit                      running = 0;

  erdcell_model #(.WORDS(WORDS)) macro (
    .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .VREF(0.83 * VDD), .VDD(VDD), .VDDA(VDD), .VSS(0.0)
  );

  int seed = 1;
  int unknown_outputs = 0;
  int samples = 0;
  int reports = 0;
  int case_unknown;
  int case_samples;

  function automatic int pick(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // Clock, which stops at its level while running is clear
  always #(PERIOD_NS / 2) if (running) clk = ~clk;

  // Count the unknown bits of the outputs
  task automatic sample(string moment);
    logic [ADDRESS_BITS+17:0] outputs;
    int unknown;

    outputs = {macro.control.addr, macro.control.read, macro.control.write, q};
    unknown = 0;
    foreach (outputs[bit_index])
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown++;
    if (unknown > 0 && reports < REPORTS) begin
      reports++;
      $display("reset: %0d unknown bits %s (addr %b, read %b, write %b, Q %h)", unknown, moment,
               macro.control.addr, macro.control.read, macro.control.write, q);
    end
    case_unknown += unknown;
    case_samples++;
  endtask

  task automatic begin_case();
    case_unknown = 0;
    case_samples = 0;
  endtask

  task automatic end_case(string name);
    $display("reset: %s, %0d unknown bits in %0d samples", name, case_unknown, case_samples);
    unknown_outputs += case_unknown;
    samples += case_samples;
  endtask

  // Drive the inputs unknown or random
  task automatic unknown_inputs();
    ce = 1'bx;
    we = 1'bx;
    a  = 'x;
    d  = 'x;
  endtask

  task automatic random_inputs();
    ce = pick(2);
    we = pick(2);
    a  = pick(WORDS);
    d  = $random(seed);
  endtask

  // Sample through a few cycles, or the same time with the clock stopped
  task automatic watch(int count, string moment);
    repeat (count) begin
      #(PERIOD_NS / 4) sample(moment);
      #(PERIOD_NS / 4) sample(moment);
      #(PERIOD_NS / 4) sample(moment);
      #(PERIOD_NS / 4) sample(moment);
    end
  endtask

  // One idle cycle after release, then a write and a read of that word
  task automatic access_after_release(string name);
    logic [ADDRESS_BITS-1:0] word;
    logic [15:0] value;

    word = pick(WORDS);
    value = $random(seed);
    #1 sample({"just after the release, ", name});
    @(posedge clk) #(INPUT_DELAY_NS);
    ce = 1'b0;
    we = pick(2);
    a  = pick(WORDS);
    d  = $random(seed);
    @(posedge clk) #(INPUT_DELAY_NS);
    ce = 1'b1;
    we = 1'b1;
    a  = word;
    d  = value;
    @(posedge clk) #(INPUT_DELAY_NS);
    we = 1'b0;
    d  = $random(seed);
    @(posedge clk) #(INPUT_DELAY_NS);
    ce = 1'b0;
    watch(2, {"after the release, ", name});
    if (q !== value) $fatal(1, "reset: word %0d read as %h after %s, written %h", word, q, name, value);
  endtask

  initial begin
    if ($value$plusargs("seed=%d", seed)) ;
    $display("reset: seed %0d", seed);

    // Power-up with unknown inputs and the clock stopped low
    begin_case();
    watch(2, "at power-up");
    end_case("power-up, unknown inputs, clock stopped low");

    // Keep reset with unknown inputs as the clock starts
    begin_case();
    running = 1;
    watch(4, "with the clock running");
    end_case("unknown inputs, clock running");

    // Release with known inputs
    begin_case();
    @(posedge clk) #(INPUT_DELAY_NS);
    random_inputs();
    ce = 1'b0;
    #(PERIOD_NS / 2) rst_n = 1'b1;
    access_after_release("power-up reset");
    end_case("release after power-up, known inputs");

    // Assert reset at random times, clock running
    for (int unknown = 0; unknown < 2; unknown++) begin
      begin_case();
      for (int trial = 0; trial < 20; trial++) begin
        #(pick(1000) * PERIOD_NS / 1000.0);
        if (unknown) unknown_inputs();
        else random_inputs();
        rst_n = 1'b0;
        watch(2, unknown ? "with unknown inputs" : "with random inputs");

        // Release at least 1 ns after CE is low, so that no access starts from the old inputs
        random_inputs();
        ce = 1'b0;
        #(1.0 + pick(900) * PERIOD_NS / 1000.0) rst_n = 1'b1;
        access_after_release("a reset at a random time");
      end
      end_case(unknown ? "unknown inputs, clock running, twenty resets"
                       : "random inputs, clock running, twenty resets");
    end

    // Stop the clock high, then low, under reset
    begin_case();
    for (int level = 1; level >= 0; level--) begin
      @(posedge clk);
      if (level == 0) @(negedge clk);
      running = 0;
      #1;
      unknown_inputs();
      rst_n = 1'b0;
      watch(2, level ? "with the clock stopped high" : "with the clock stopped low");
      random_inputs();
      watch(2, level ? "with the clock stopped high" : "with the clock stopped low");
      ce = 1'b0;
      #2 rst_n = 1'b1;
      watch(1, "after the release with the clock stopped");
      running = 1;
      access_after_release("a reset with the clock stopped");
    end
    end_case("clock stopped high and low, unknown then random inputs");

    $display("reset: done, %0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
