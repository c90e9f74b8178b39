module sky130_fd_sc_hd__lpflow_inputisolatch_1 (
    Q,
    D,
    SLEEP_B
);
    output Q;
    input  D;
    input  SLEEP_B;
    wire first_Q;
    wire buf_Q;
    sky130_fd_sc_hd__udp_dlatch$lP dlatch0 (first_Q, D, SLEEP_B);
    sky130_fd_sc_hd__udp_dlatch$lP dlatch1 (buf_Q, first_Q, SLEEP_B);
    buf buf0 (Q, buf_Q);
endmodule
