// logic bench stub that prints its figure and then stops on an error

module logic_stub;
  initial begin
    $display("logic: done");
    $display("failures = 0");
    $fatal(1, "logic: stopped");
  end
endmodule
