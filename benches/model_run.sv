// erdcell model on a cycle list

`timescale 1ns / 1ps

module model_run #(
  parameter int WORDS = 16
) ();

  localparam int ADDRESS_BITS = $clog2(WORDS);
  localparam real FIRST_EDGE_NS = 10.0;
  localparam real PERIOD_NS = 10.0;
  localparam real INPUT_DELAY_NS = 0.4;

  logic                    clk = 1'b0;
  logic                    rst_n = 1'b0;
  logic                    ce = 1'b0;
  logic                    we = 1'b0;
  logic [ADDRESS_BITS-1:0] a = '0;
  logic [15:0]             d = '0;
  wire  [15:0]             q;
  real                     vdd;
  real                     vref;
  real                     vss = 0.0;
  int                      edge_count = -1;

  erdcell_model #(.WORDS(WORDS)) macro (
    .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .A(a), .D(d), .Q(q),
    .VREF(vref), .VDD(vdd), .VDDA(vdd), .VSS(vss)
  );

  // Clock and reset as in the pattern bench
  initial begin
    #3 rst_n = 1'b1;
    #(FIRST_EDGE_NS - 3);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  always @(posedge clk) edge_count++;

  // Report each read just before the next cycle's latches close
  always @(posedge macro.hold) begin
    if (macro.read) report(edge_count, macro.address);
  end

  task automatic report(input int cycle, input logic [ADDRESS_BITS-1:0] word);
    #(PERIOD_NS - 0.5);
    $display("read %0d %0d %h %.4f %.3f %0d", cycle, word, q,
             macro.read_access_ns, macro.read_signal_mv, macro.read_errors);
  endtask

  // Apply the cycle list, each cycle's inputs just after the edge before it
  initial begin : stimulus
    string path;
    int    file;
    int    count;
    int    cycle;
    string operation;
    int    word;
    int    data;

    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_run: no +vdd=");
    if (!$value$plusargs("vref=%f", vref)) $fatal(1, "model_run: no +vref=");
    if (!$value$plusargs("cycles=%s", path)) $fatal(1, "model_run: no +cycles=");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_run: can't open %s", path);

    cycle = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %d %h\n", operation, word, data);
      if (count != 3) $fatal(1, "model_run: unreadable line %0d of %s", cycle, path);
      if (cycle > 0) begin
        @(posedge clk);
        #(INPUT_DELAY_NS);
      end
      ce = (operation == "read" || operation == "write");
      we = (operation == "write");
      a  = word[ADDRESS_BITS-1:0];
      d  = (operation == "write") ? data[15:0] : '0;
      cycle++;
    end
    $fclose(file);

    // let the last cycle finish
    @(posedge clk);
    #(PERIOD_NS);
    $display("done %0d", cycle);
    $finish;
  end

endmodule
