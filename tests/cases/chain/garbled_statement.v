module chain (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 s1 (.A(in), .Y(out))
  assign out = in;
endmodule
