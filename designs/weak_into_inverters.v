// Six stages of one class: the weak isolation cells, each driving three clkinvkapwr_8 inputs, into
// clkinvkapwr_8 stages. The path is timed from net start to port out; pre1 and pre2 give it a real edge.
module weak_into_inverters (in, out);
  input in;
  output out;
  wire m, start, n1, n2, n3, n4, n5;

  // a real driver in front of the path
  sky130_fd_sc_hd__lpflow_inputiso0p_1  pre1 (.A(in), .SLEEP(1'b0), .X(m));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 pre2 (.A(m), .X(start));

  // the path, in to out
  sky130_fd_sc_hd__lpflow_inputiso1n_1  s1 (.A(start), .SLEEP_B(1'b1), .X(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 s2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_inputiso0p_1  s3 (.A(n2), .SLEEP(1'b0), .X(n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 s4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__lpflow_inputiso1n_1  s5 (.A(n4), .SLEEP_B(1'b1), .X(n5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 s6 (.A(n5), .Y(out));

  // side loads: two more clkinvkapwr_8 inputs on each weak stage's output
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 l1a (.A(n1), .Y());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 l1b (.A(n1), .Y());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 l3a (.A(n3), .Y());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 l3b (.A(n3), .Y());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 l5a (.A(n5), .Y());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 l5b (.A(n5), .Y());
  sky130_fd_sc_hd__lpflow_inputiso1n_1  l6a (.A(out), .SLEEP_B(1'b1), .X());
  sky130_fd_sc_hd__lpflow_inputiso0p_1  l6b (.A(out), .SLEEP(1'b0), .X());
endmodule
