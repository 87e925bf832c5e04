// erdcell control latches

module erdcell_ctrl #(
  parameter int ADDRESS_BITS = 4
) (
  input  logic        hold,
  input  logic        rst_n,
  input  logic        ce,
  input  logic        we,
  input  logic [ADDRESS_BITS-1:0] a,
  output logic [ADDRESS_BITS-1:0] addr,
  output logic        read,
  output logic        write
);

  // The timer raises hold at the CLK edge and drops it only once the
  // wordlines, the write enable and the sense enable are low again.
  always_latch begin
    if (!rst_n) begin
      addr  = '0;
      read  = 1'b0;
      write = 1'b0;
    end else if (!hold) begin
      addr  = a;
      read  = ce & ~we;
      write = ce & we;
    end
  end

endmodule
