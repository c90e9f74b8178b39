// the input net leads on through two cells, so there is no single path
module chain (in, out);
  input in;
  output out;
  wire n1;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 s1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 s2 (.A(in), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 s3 (.A(n1), .Y(out));
endmodule
