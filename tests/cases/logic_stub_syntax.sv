// logic bench stub that does not compile

module logic_stub;
  initial begin
    $display("logic: done")
  end
endmodule
