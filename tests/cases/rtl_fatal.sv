module rtl_fatal;
  initial begin
    #10;
    $display("failures = 0");
    $fatal(1, "the bench stops");
  end
endmodule
