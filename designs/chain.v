// Five-stage chain of the first cell list, side inputs tied to their enabling level. Every stage output
// also drives the inputs of two more cells of the list (the last stage four), so the input charge of real
// gates, voltage-dependent and Miller, loads each net.
module chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4;

  // the path
  sky130_fd_sc_hd__lpflow_inputiso1n_1  s1 (.A(in), .SLEEP_B(1'b1), .X(n1));
  sky130_fd_sc_hd__lpflow_inputiso0p_1  s2 (.A(n1), .SLEEP(1'b0), .X(n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4   s3 (.A(n2), .SLEEP(1'b0), .X(n3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 s4 (.A(n3), .X(n4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 s5 (.A(n4), .Y(out));

  // side loads
  sky130_fd_sc_hd__lpflow_isobufsrc_4   l1a (.A(n1), .SLEEP(1'b0), .X());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 l1b (.A(n1), .Y());
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 l2a (.A(n2), .X());
  sky130_fd_sc_hd__lpflow_inputiso1n_1  l2b (.A(n2), .SLEEP_B(1'b1), .X());
  sky130_fd_sc_hd__lpflow_inputiso0p_1  l3a (.A(n3), .SLEEP(1'b0), .X());
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 l3b (.A(n3), .Y());
  sky130_fd_sc_hd__lpflow_isobufsrc_4   l4a (.A(n4), .SLEEP(1'b0), .X());
  sky130_fd_sc_hd__lpflow_inputiso1n_1  l4b (.A(n4), .SLEEP_B(1'b1), .X());
  sky130_fd_sc_hd__lpflow_inputiso1n_1  l5a (.A(out), .SLEEP_B(1'b1), .X());
  sky130_fd_sc_hd__lpflow_inputiso0p_1  l5b (.A(out), .SLEEP(1'b0), .X());
  sky130_fd_sc_hd__lpflow_isobufsrc_4   l5c (.A(out), .SLEEP(1'b0), .X());
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 l5d (.A(out), .X());
endmodule
