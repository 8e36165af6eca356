// ----------------------------------------------------------------------
// annec_cal_cosim.sv    Vector-port wrapper of annec_cal for d_cosim
// ----------------------------------------------------------------------

// The port list is one input vector and one output vector, because
// vlnggen reorders separate ports. An A-element lists the nodes of a
// vector MSB first, so din is [clk rst_n start cmp] there.

module annec_cal_cosim (
    input  logic [3:0] din,
    output logic [8:0] dout
);

    logic [5:0] trim;
    logic       half;
    logic       ckc;
    logic       done;

    // Input bits
    //   din[3]     clk
    //   din[2]     rst_n
    //   din[1]     start
    //   din[0]     cmp
    annec_cal calibration (
        .clk   (din[3]),
        .rst_n (din[2]),
        .start (din[1]),
        .cmp   (din[0]),
        .trim  (trim),
        .half  (half),
        .ckc   (ckc),
        .done  (done)
    );

    // Output bits
    //   dout[8:3]  trim[5:0]
    //   dout[2]    half
    //   dout[1]    ckc
    //   dout[0]    done
    assign dout = {trim, half, ckc, done};

endmodule
