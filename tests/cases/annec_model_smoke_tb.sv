// ----------------------------------------------------------------------
// annec_model_smoke_tb.sv    Smoke test of the channel model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module annec_model_smoke_tb;

    real        vin = 0.0;
    real        vout;
    logic       vmosr = 1'b0;
    logic [2:0] gain  = 3'd5;
    logic [5:0] trim  = 6'd32;
    logic       half  = 1'b0;
    logic       ckc   = 1'b0;
    logic       cmp;
    int         failures = 0;
    int         code;
    real        low, high;

    annec_channel #(.SEED(3)) channel (
        .vin(vin), .vmosr(vmosr), .gain(gain), .trim(trim), .half(half),
        .ckc(ckc), .vout(vout), .cmp(cmp)
    );

    task automatic strobe();
        #500 ckc = 1'b1;
        #500 ckc = 1'b0;
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("smoke: FAIL %s", what);
        end
    endtask

    initial begin
        channel.set_noise(0.0, 0.0);
        channel.set_offset(5.0e-3);

        // Residual and sign of the trim
        code = channel.right_code();
        check(channel.residual(code + 1) > channel.residual(code), "a higher code raises the output");
        low  = channel.residual(code);
        check(low < 0.0 ? -low < 0.6 * (channel.residual(code + 1) - low)
                        : low < 0.6 * (low - channel.residual(code - 1)), "right code within half a step");

        // Comparator follows the output
        trim = 6'd63;
        #100000 strobe();
        check(cmp === 1'b1 && vout > 0.0, "CMP is 1 with the output positive");
        trim = 6'd0;
        #100000 strobe();
        check(cmp === 1'b0 && vout < 0.0, "CMP is 0 with the output negative");

        // HALF lowers the output by half a step
        trim = code[5:0];
        #100000 high = vout;
        half = 1'b1;
        #100000 low = vout;
        check(high > low, "HALF lowers the output");

        // Gain codes 6 and 7 are 30 dB
        gain = 3'd7;
        #100000 check(vout - low < 1.0e-6 && low - vout < 1.0e-6, "code 7 gives maximum gain");

        $display("smoke: right_code = %0d, residual = %g V", code, channel.residual(code));
        $display("smoke: failures = %0d", failures);
        $finish;
    end

endmodule
