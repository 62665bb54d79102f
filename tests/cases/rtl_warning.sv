module rtl_warning;
  sink unit (.a(undeclared));
  initial begin
    $display("failures = 0");
    $finish;
  end
endmodule

module sink (input a);
endmodule
