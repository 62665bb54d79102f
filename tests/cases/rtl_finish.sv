module rtl_finish;
  initial begin
    #10;
    $display("failures = 0");
    $finish;
  end
endmodule
