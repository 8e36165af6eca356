// ----------------------------------------------------------------------
// annec_cal_reset_tb.sv    Unknown outputs of annec_cal after reset
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module annec_cal_reset_tb;

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------
    localparam real PERIOD         = 4000.0;    // ns, 250 kHz
    localparam int  UNKNOWN_CYCLES = 4;
    localparam int  HOLD_CYCLES    = 8;
    localparam int  OBSERVE_CYCLES = 100;
    localparam int  OUTPUTS        = 9;

    // ------------------------------------------------------------------
    // Design under test
    // ------------------------------------------------------------------
    logic               clk      = 1'b0;
    logic               rst_n    = 1'bx;
    logic               start    = 1'bx;
    logic               cmp      = 1'bx;
    logic [5:0]         trim;
    logic               half;
    logic               ckc;
    logic               done;
    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown  = '0;
    bit                 released = 1'b0;
    int                 samples  = 0;

    annec_cal calibration (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .cmp   (cmp),
        .trim  (trim),
        .half  (half),
        .ckc   (ckc),
        .done  (done)
    );

    assign outputs = {trim, half, ckc, done};

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------
    // Inputs that stay unknown or toggle
    // ------------------------------------------------------------------
    // cmp runs through x, 0, x, 1 for the whole test, and start does the
    // same until it is held low before the release.
    int phase = 0;

    always #(PERIOD / 4.0) begin
        phase = (phase + 1) % 4;
        cmp   = (phase == 1) ? 1'b0 : (phase == 3) ? 1'b1 : 1'bx;
        if (!released)
            start = cmp;
    end

    // ------------------------------------------------------------------
    // Output samples, from the release on
    // ------------------------------------------------------------------
    task automatic sample();
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown[index] = 1'b1;
        samples++;
    endtask

    // ------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------
    initial begin
        // Reset unknown, then held low
        repeat (UNKNOWN_CYCLES) @(negedge clk);
        rst_n = 1'b0;
        repeat (HOLD_CYCLES) @(negedge clk);

        // Start is held low for a quarter period before the release,
        // which falls in the low phase of clk.
        #(PERIOD / 8.0);
        released = 1'b1;
        start    = 1'b0;
        #(PERIOD / 8.0);
        rst_n = 1'b1;
        #1 sample();

        // Both clock edges after the release, 1 ns late
        repeat (OBSERVE_CYCLES) begin
            @(posedge clk) #1 sample();
            @(negedge clk) #1 sample();
        end

        if (samples != 2 * OBSERVE_CYCLES + 1)
            $fatal(1, "annec_cal_reset_tb: %0d samples taken", samples);
        for (int index = 0; index < OUTPUTS; index++)
            if (unknown[index])
                $display("miss: output bit %0d of {trim, half, ckc, done} unknown after release", index);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
