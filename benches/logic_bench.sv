// erdcell control logic bench

`timescale 1ns / 1ps

module logic_bench;

  localparam int WORDS = 16;
  localparam int ADDRESS_BITS = $clog2(WORDS);
  localparam real VDD = 1.2;
  localparam real FIRST_EDGE_NS = 10.0;
  localparam real PERIOD_NS = 10.0;
  localparam real INPUT_DELAY_NS = 0.4;
  localparam real EARLY_INPUT_NS = 0.05;
  localparam real ACCESS_NS = 5.0;
  localparam real CHECK_NS = 9.0;
  localparam real RESET_START_NS = 6.5;
  localparam int  REPORTS = 20;

  typedef enum {IDLE, READ, WRITE} kind_t;

  logic                    clk = 1'b0;
  logic                    rst_n = 1'b0;
  logic                    ce = 1'b0;
  logic                    we = 1'b0;
  logic [ADDRESS_BITS-1:0] a = '0;
  logic [15:0]             d = '0;
  wire  [15:0]             q;

  erdcell_model #(.WORDS(WORDS)) macro (
    .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .VREF(0.83 * VDD), .VDD(VDD), .VDDA(VDD), .VSS(0.0)
  );

  // Operation on the pins, executed at the next edge
  kind_t                   kind = IDLE;
  logic [ADDRESS_BITS-1:0] address = '0;
  logic [15:0]             data = '0;
  bit                      pulse = 0;
  bit                      dropped = 0;
  real                     release_ns = 0.0;
  bit                      started = 0;
  bit                      finished = 0;

  int          seed = 1;
  int          cycles = 5000;
  int          failures = 0;
  int          reads = 0;
  int          writes = 0;
  int          idles = 0;
  int          pulses = 0;
  int          drops = 0;
  int          early = 0;
  int          unknown_reads = 0;
  logic [15:0] reference [WORDS];
  logic [15:0] expected;
  realtime     window_end = 1.0;
  int          edge_count = -1;
  int          moved_cycle = -1;

  function automatic int pick(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= REPORTS) $display("logic: FAIL at %.2f ns, %s", $realtime, message);
    if (failures == REPORTS) $display("logic: further failures are counted only");
  endtask

  // Clock
  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // Draw the next operation
  task automatic draw(input bit first);
    int choice;

    choice = pick(100);
    kind = choice < 40 ? READ : choice < 80 ? WRITE : IDLE;
    if (pick(4) != 0) address = pick(WORDS);
    data = $random(seed);

    // Reset between two accesses, or held across the edge
    choice = first ? 2 : pick(200);
    pulse = choice == 0;
    dropped = choice == 1;
    release_ns = 0.0;
    if (pulse) release_ns = 7.0 + 2.0 * pick(1000) / 1000.0;
    if (dropped) release_ns = PERIOD_NS + 0.5 + 2.5 * pick(1000) / 1000.0;

    if (pulse) pulses++;
    if (dropped) drops++;
    else if (kind == READ) reads++;
    else if (kind == WRITE) writes++;
    else idles++;
  endtask

  // Put the operation on the pins
  task automatic apply();
    bit unknown;

    unknown = pick(4) == 0;
    ce = kind != IDLE;
    we = kind == WRITE;
    a  = address;
    d  = data;

    // Leave the inputs that the operation ignores random or unknown
    if (kind == IDLE) begin
      we = unknown ? 1'bx : pick(2);
      if (unknown) a = 'x;
      if (unknown) d = 'x;
    end else if (kind == READ && unknown) begin
      d = 'x;
    end
    if (dropped) begin
      ce = pick(2);
      we = unknown ? 1'bx : pick(2);
    end
  endtask

  // Pull RST_N low once the previous access has ended
  task automatic reset_pulse(real start_ns, real end_ns);
    #(start_ns) rst_n = 1'b0;
    #(end_ns - start_ns) rst_n = 1'b1;
  endtask

  // Drive the sequence, each cycle's inputs just after the edge before it
  initial begin : stimulus
    real offset;

    if ($value$plusargs("seed=%d", seed)) ;
    if ($value$plusargs("cycles=%d", cycles)) ;
    if (cycles < 1) $fatal(1, "logic: +cycles=%0d is not a count of cycles", cycles);
    $display("logic: %0d cycles from seed %0d", cycles, seed);
    for (int word = 0; word < WORDS; word++) reference[word] = 'x;
    expected = q;

    #3 rst_n = 1'b1;
    #(INPUT_DELAY_NS);

    for (int cycle = 0; cycle < cycles; cycle++) begin
      offset = 0.0;
      if (cycle > 0) begin
        @(posedge clk);
        offset = INPUT_DELAY_NS;
        if (pick(16) == 0) begin
          offset = EARLY_INPUT_NS;
          early++;
        end
        #(offset);
      end

      draw(cycle == 0);
      apply();
      started = 1;
      if (pulse || dropped)
        fork
          reset_pulse(RESET_START_NS - offset, release_ns - offset);
        join_none

      if ((cycle + 1) % 1000 == 0)
        $display("logic: %0d cycles, %0d reads, %0d writes, %0d idle, %0d failures",
                 cycle + 1, reads, writes, idles, failures);
    end

    // Let the last operation finish
    @(posedge clk);
    #(INPUT_DELAY_NS);
    kind = IDLE;
    pulse = 0;
    dropped = 0;
    apply();
    @(posedge clk);
    #(PERIOD_NS - 0.5);

    finished = 1;
    $display("logic: %0d reads (%0d of unwritten words), %0d writes, %0d idle cycles",
             reads, unknown_reads, writes, idles);
    $display("logic: %0d reset pulses between accesses, %0d operations dropped under reset, %0d early input changes",
             pulses, drops, early);
    $display("logic: done");
    $display("failures = %0d", failures);
    $finish;
  end

  // Score each operation at its edge
  always @(posedge clk) begin
    edge_count++;
    if (started && !finished) score(kind, address, data, dropped, edge_count);
  end

  task automatic score(kind_t operation, logic [ADDRESS_BITS-1:0] word, logic [15:0] value,
                       bit ignored, int cycle);
    // Follow the operation unless reset dropped it
    if (!ignored && operation == READ) begin
      expected = reference[word];
      if ($isunknown(expected)) unknown_reads++;
      window_end = $realtime + ACCESS_NS;
    end else if (!ignored && operation == WRITE) begin
      reference[word] = value;
    end

    // Check Q just before the next edge
    #(CHECK_NS);
    if (q !== expected) begin
      if (operation == READ && !ignored)
        fail($sformatf("cycle %0d read word %0d as %h, expected %h", cycle, word, q, expected));
      else
        fail($sformatf("cycle %0d left Q at %h without a read, expected %h", cycle, q, expected));
      expected = q;
    end
  endtask

  // Q moves only inside a read's access window
  always @(q) begin
    if ($realtime > window_end && edge_count != moved_cycle) begin
      moved_cycle = edge_count;
      fail($sformatf("Q moved to %h outside a read's access window", q));
    end
  end

endmodule
