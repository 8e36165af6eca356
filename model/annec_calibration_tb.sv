// ----------------------------------------------------------------------
// annec_calibration_tb.sv    Trim search around the channel model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module annec_calibration_tb;

    real        vin = 0.0;
    real        vout;
    logic       vmosr = 1'b0;
    logic [2:0] gain  = 3'd5;
    logic [5:0] trim;
    logic       half;
    logic       ckc;
    logic       cmp;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       done;

    annec_channel #(.STEP_NS(100.0)) channel (
        .vin(vin), .vmosr(vmosr), .gain(gain), .trim(trim), .half(half),
        .ckc(ckc), .vout(vout), .cmp(cmp)
    );

    annec_cal calibration (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp),
        .trim(trim), .half(half), .ckc(ckc), .done(done)
    );

    always #2000 clk = ~clk;

    // ------------------------------------------------------------------
    // Spike during the search
    // ------------------------------------------------------------------
    // A biphasic 100 uV spike of 1 ms at the electrode, from +spike_us
    real spike_us = -1.0;

    initial begin
        if ($value$plusargs("spike_us=%g", spike_us)) begin
            #(spike_us * 1000.0) vin = -100e-6;
            #500000 vin = 100e-6;
            #500000 vin = 0.0;
        end
    end

    // ------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------
    int  cycles;
    real raw;

    // +recording runs the search with VMOSR at its nominal value
    initial begin
        vmosr = $test$plusargs("recording");
        #2000 rst_n = 1'b1;
        raw = channel.residual(32);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < 1000) begin
            @(negedge clk);
            cycles++;
        end
        if (!done)
            $fatal(1, "annec_calibration_tb: the search did not end");
        $display("result code %0d right %0d raw %.6e residual %.6e released %.6e cycles %0d",
                 trim, channel.right_code(), raw, channel.residual(trim), channel.released(trim),
                 cycles);
        $finish;
    end

endmodule
