module sky130_fd_sc_hd__lpflow_inputisolatch_1 (
    Q,
    D,
    SLEEP_B
);
    output Q;
    input  D;
    input  SLEEP_B;
    sky130_fd_sc_hd__udp_dlatch$lP dlatch0 (Q, D, SLEEP_B);
endmodule
