module sky130_fd_sc_hd__lpflow_inputisolatch_1 (
    Q,
    D,
    SLEEP_B
);
    output Q;
    input  D;
    input  SLEEP_B;
    wire buf_Q;
    sky130_fd_sc_hd__udp_dlatch$lP dlatch0 (buf_Q, D[0], SLEEP_B);
    buf buf0 (Q, buf_Q);
endmodule
