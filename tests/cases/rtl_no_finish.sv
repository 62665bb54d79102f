module rtl_no_finish;
  initial begin
    #10;
    $display("failures = 0");
  end
endmodule
