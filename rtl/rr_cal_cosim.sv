// Single-vector wrapper of rr_cal for d_cosim, whose Verilator build reorders ports.
module rr_cal_cosim (
    input  logic [2:0] din,   // {cmp, rst_n, clk}
    output logic [10:0] dout  // {sense_en, ready, ss_byp, ss_rel, cal, trim}
);

    rr_cal cal_logic (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .trim     (dout[5:0]),
        .cal      (dout[6]),
        .ss_rel   (dout[7]),
        .ss_byp   (dout[8]),
        .ready    (dout[9]),
        .sense_en (dout[10])
    );

endmodule
