// ----------------------------------------------------------------------
// annec_cal_tb.sv    Trim search against the channel model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module annec_cal_tb;

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------
    localparam real PERIOD         = 4000.0;    // ns, 250 kHz
    localparam int  MODEL_SEED     = 1;
    localparam int  OFFSET_SEED    = 7;
    localparam int  FIRST_POSITION = -4;        // DAC codes, four beyond each end
    localparam int  LAST_POSITION  = 67;
    localparam int  PER_POSITION   = 4;
    localparam int  IDLE_CYCLES    = 20;
    localparam real COMPARATOR_RMS = 1.0e-3;    // V at the comparator input
    localparam real CHANNEL_RMS    = 0.3e-3;
    localparam real SIGMAS         = 4.0;
    localparam real HALF_ERROR     = 0.1;       // of a step

    localparam int  FAR_COUNT      = 4;

    // ------------------------------------------------------------------
    // Search and channel
    // ------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       half;
    logic       ckc;
    logic       done;
    real        electrode = 0.0;
    real        vout;

    always #(PERIOD / 2.0) clk = ~clk;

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

    // The model steps every 0.5 us, eight steps a clock cycle and an
    // eighth of the time constant of the VGA's pole at code 5 (40.8 kHz
    // at tt), the fastest at this gain. The poles and the noise are exact
    // first-order updates at any step, and the bench takes a quarter of
    // the time of 0.1 us steps with no miss.
    annec_channel #(.SEED(MODEL_SEED), .STEP_NS(500.0)) channel (
        .vin   (electrode),
        .vmosr (1'b0),
        .gain  (3'd5),
        .trim  (trim),
        .half  (half),
        .ckc   (ckc),
        .vout  (vout),
        .cmp   (cmp)
    );

    // ------------------------------------------------------------------
    // Tallies
    // ------------------------------------------------------------------
    int trials;
    int code_misses;
    int decision_misses;
    int sequence_misses;
    int coverage_misses;
    int near_boundary;

    real centre;        // residual midway between codes 31 and 32, offset 0
    real step;          // mean residual step per code
    real slope;         // residual per volt of offset at port 1
    bit  searched;      // done is expected high between searches

    // ------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------
    // Cycle 0 is the low phase after the edge that takes start. Every
    // output is sampled on the falling edge, where it is stable.
    task automatic run_search(output logic [5:0] code, output bit sequence_fault,
                              output bit decision_fault);
        int         settle;
        int         gap;
        int         length;
        int         position;
        int         strobes;
        int         ones;
        int         last_change;
        int         last_strobe;
        logic       ckc_before;
        logic [5:0] expected;

        settle = calibration.SETTLE;
        gap    = calibration.GAP;
        length = 6 * (settle + 2 * gap + 1);

        sequence_fault = 1'b0;
        decision_fault = 1'b0;
        expected       = 6'b100000;
        position       = 5;
        strobes        = 0;
        ones           = 0;
        last_change    = 0;
        last_strobe    = 0;
        ckc_before     = 1'b0;

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        for (int cycle = 0; cycle <= length; cycle++) begin
            if (cycle > 0)
                @(negedge clk);

            // Level checks
            if (cycle < length) begin
                if (half !== 1'b1 || done !== 1'b0)
                    sequence_fault = 1'b1;
            end else begin
                if (half !== 1'b0 || done !== 1'b1 || ckc !== 1'b0)
                    sequence_fault = 1'b1;
            end

            // Strobe spacing and the decision it carries
            if (ckc === 1'b1 && ckc_before === 1'b0) begin
                if (position < 0)
                    sequence_fault = 1'b1;
                else if (cycle != ((strobes == 0) ? last_change + settle : last_strobe + gap))
                    sequence_fault = 1'b1;
                if (trim !== expected)
                    decision_fault = 1'b1;
                if (cmp === 1'b1)
                    ones++;
                else if (cmp !== 1'b0)
                    decision_fault = 1'b1;

                strobes++;
                last_strobe = cycle;
                if (strobes == 3 && position >= 0) begin
                    if (ones >= 2)
                        expected[position] = 1'b0;
                    if (position > 0)
                        expected[position - 1] = 1'b1;
                    position--;
                    strobes     = 0;
                    ones        = 0;
                    last_change = cycle + 1;
                end
            end else if (ckc !== 1'b0) begin
                sequence_fault = 1'b1;
            end
            ckc_before = ckc;
        end

        if (position != -1 || strobes != 0)
            sequence_fault = 1'b1;
        if (trim !== expected)
            decision_fault = 1'b1;
        code = trim;

        // A search that missed its end is cut short by a reset, so that
        // the next trial starts from a known state.
        if (done !== 1'b1) begin
            @(negedge clk) rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
            searched = 1'b0;
        end else begin
            searched = 1'b1;
        end
    endtask

    // ------------------------------------------------------------------
    // Idle cycles before a search
    // ------------------------------------------------------------------
    task automatic idle(output bit fault);
        logic [5:0] held;

        fault = 1'b0;
        held  = trim;
        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            if (half !== 1'b0 || ckc !== 1'b0 || done !== searched || trim !== held)
                fault = 1'b1;
        end
    endtask

    // ------------------------------------------------------------------
    // Final code against the model
    // ------------------------------------------------------------------
    // A code one away from right_code() is accepted only when zero lies
    // within SIGMAS of the total noise from the rounding boundary between
    // the two. That boundary spans the midpoint of their residuals and
    // the point half a mean step below the upper one, where HALF puts the
    // decision, and it is widened by HALF_ERROR of a step because the HALF
    // unit has its own error, which residual() cannot show. At four sigmas
    // a single decision errs with a probability near 3e-5, so a miss
    // beyond that is the logic's.
    typedef enum {RIGHT, NEAR, MISS} verdict_t;

    function automatic verdict_t judge(input logic [5:0] code, input real sigma);
        int  right;
        int  upper;
        real midpoint;
        real decision;
        real margin;
        real low;
        real high;

        right = channel.right_code();
        if (code === 6'(right))
            return RIGHT;
        if (^code === 1'bx || (int'(code) - right) * (int'(code) - right) != 1)
            return MISS;

        upper    = (int'(code) > right) ? int'(code) : right;
        midpoint = (channel.residual(upper) + channel.residual(upper - 1)) / 2.0;
        decision = channel.residual(upper) - step / 2.0;
        margin   = SIGMAS * sigma + HALF_ERROR * ((step < 0.0) ? -step : step);
        low      = ((midpoint < decision) ? midpoint : decision) - margin;
        high     = ((midpoint > decision) ? midpoint : decision) + margin;
        return (low <= 0.0 && high >= 0.0) ? NEAR : MISS;
    endfunction

    // Far beyond the DAC range, in codes
    function automatic real far_position(input int index);
        case (index)
            0:       return -16.0;
            1:       return -8.0;
            2:       return 71.0;
            default: return 79.0;
        endcase
    endfunction

    // ------------------------------------------------------------------
    // One pass over the DAC range
    // ------------------------------------------------------------------
    task automatic sweep(input string name, input real comparator_rms,
                         input real channel_rms, inout int seed);
        real        sigma;
        real        position;
        real        offset;
        int         count;
        int         lowest;
        int         highest;
        int         negative;
        int         positive;
        logic [5:0] code;
        bit         idle_fault;
        bit         sequence_fault;
        bit         decision_fault;
        verdict_t   verdict;
        string      found;

        sigma    = $sqrt(comparator_rms * comparator_rms + channel_rms * channel_rms);
        count    = (LAST_POSITION - FIRST_POSITION + 1) * PER_POSITION + FAR_COUNT;
        lowest   = 0;
        highest  = 0;
        negative = 0;
        positive = 0;

        for (int index = 0; index < count; index++) begin
            if (index < count - FAR_COUNT)
                position = FIRST_POSITION + index / PER_POSITION
                         + $dist_uniform(seed, 0, 9999) / 10000.0;
            else
                position = far_position(index - (count - FAR_COUNT));
            offset = -(centre + (position - 31.5) * step) / slope;

            channel.set_offset(offset);
            channel.set_noise(comparator_rms, channel_rms);

            idle(idle_fault);
            run_search(code, sequence_fault, decision_fault);
            verdict = judge(code, sigma);

            trials++;
            if (idle_fault || sequence_fault)
                sequence_misses++;
            if (decision_fault)
                decision_misses++;
            if (verdict == MISS)
                code_misses++;
            if (verdict == NEAR)
                near_boundary++;
            if (idle_fault || sequence_fault || decision_fault || verdict == MISS) begin
                found = "";
                if (idle_fault || sequence_fault)
                    found = {found, " sequence"};
                if (decision_fault)
                    found = {found, " decisions"};
                if (verdict == MISS)
                    found = {found, " code"};
                $display("miss: %s pass, offset %.4f mV, code %0d, right code %0d, missed in%s",
                         name, offset * 1.0e3, code, channel.right_code(), found);
            end

            if (channel.right_code() == 0)
                lowest++;
            if (channel.right_code() == 63)
                highest++;
            if (offset < 0.0)
                negative++;
            if (offset > 0.0)
                positive++;
        end

        // Both ends and both signs must have been reached
        if (lowest == 0 || highest == 0 || negative == 0 || positive == 0) begin
            coverage_misses++;
            $display("miss: %s pass reached code 0 %0d times, code 63 %0d times, %0d negative and %0d positive offsets",
                     name, lowest, highest, negative, positive);
        end
    endtask

    // ------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------
    initial begin
        int  seed;
        real at_zero;

        seed = OFFSET_SEED;

        // Reset
        repeat (3) @(negedge clk);
        rst_n    = 1'b1;
        searched = 1'b0;

        // Residual scale from the model, once its parameters are read
        channel.set_noise(0.0, 0.0);
        channel.set_offset(0.0);
        centre  = (channel.residual(31) + channel.residual(32)) / 2.0;
        step    = (channel.residual(47) - channel.residual(16)) / 31.0;
        at_zero = channel.residual(32);
        channel.set_offset(1.0e-3);
        slope   = (channel.residual(32) - at_zero) / 1.0e-3;
        if (!(step != 0.0 && slope != 0.0))
            $fatal(1, "annec_cal_tb: the model gives no residual step (%g V) or no offset slope (%g)",
                   step, slope);

        sweep("quiet", 0.0, 0.0, seed);
        sweep("noisy", COMPARATOR_RMS, CHANNEL_RMS, seed);

        $display("trials = %0d", trials);
        $display("near_boundary = %0d", near_boundary);
        $display("code_misses = %0d", code_misses);
        $display("decision_misses = %0d", decision_misses);
        $display("sequence_misses = %0d", sequence_misses);
        $display("failures = %0d",
                 code_misses + decision_misses + sequence_misses + coverage_misses);
        $finish;
    end

endmodule
