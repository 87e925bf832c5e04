// logic bench stub that stops without its figure

module logic_stub;
  initial begin
    $display("logic: done");
    $finish;
  end
endmodule
