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
    wire notifier;
    sky130_fd_sc_hd__udp_dlatch$lP_pp$PG$N dlatch0 (buf_Q, D, SLEEP_B, notifier, VPWR, VGND);
    buf buf0 (Q, buf_Q);
endmodule
