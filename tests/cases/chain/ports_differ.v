module chain (in, out);
  input in;
  output other;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 s1 (.A(in), .Y(other));
endmodule
