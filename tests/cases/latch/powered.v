// only powered modules, the one without a specify block second
module sky130_fd_sc_hd__lpflow_inputisolatch_1 (
    Q,
    D,
    SLEEP_B,
    VPWR,
    VGND,
    VPB,
    VNB
);
    output Q;
    input  D;
    input  SLEEP_B;
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire buf_Q;
    reg  notifier;
    wire SLEEP_B_delayed;
    wire D_delayed;
    sky130_fd_sc_hd__udp_dlatch$lP_pp$PG$N dlatch0 (buf_Q, D_delayed, SLEEP_B_delayed, notifier, VPWR, VGND);
    buf buf0 (Q, buf_Q);
specify
(D +=> Q) = (0:0:0,0:0:0);
endspecify
endmodule

module sky130_fd_sc_hd__lpflow_inputisolatch_1 (
    Q,
    D,
    SLEEP_B,
    VPWR,
    VGND,
    VPB,
    VNB
);
    output Q;
    input  D;
    input  SLEEP_B;
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire buf_Q;
    sky130_fd_sc_hd__udp_dlatch$lP_pp$PG$N dlatch0 (buf_Q, D, SLEEP_B, 1'b0, VPWR, VGND);
    buf buf0 (Q, buf_Q);
endmodule
