// ----------------------------------------------------------------------
// annec_channel.sv    Real-number model of the Annec channel
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module annec_channel #(
    parameter int  SEED    = 1,
    parameter real STEP_NS = 100.0
) (
    input  real        vin,
    input  logic       vmosr,
    input  logic [2:0] gain,
    input  logic [5:0] trim,
    input  logic       half,
    input  logic       ckc,
    output real        vout,
    output logic       cmp
);

    // ------------------------------------------------------------------
    // Design values of the LNA
    // ------------------------------------------------------------------
    // Cs is the kit's MIM model at tt for the drawn 70.56 um square, and
    // Cf the value the schematic was sized with. Both stay fixed over the
    // corners, so a drawn capacitor that differs from them shows up as a
    // gain error against the transistors.
    localparam real CS         = 10.004e-12;
    localparam real CF         = 90.6e-15;
    localparam real ELECTRODE  = 98e-12;
    localparam real ROUTING    = 0.5e-12;
    localparam real PI         = 3.141592653589793;

    // ------------------------------------------------------------------
    // Parameters of the corner
    // ------------------------------------------------------------------
    string  table_name [$];
    real    table_value [$];
    bit     loaded = 0;
    string  parameter_file;

    real    lna_loop_gain, lna_loop_phase_deg, lna_input_cap;
    real    lna_low_hz, lna_high_hz, chain_cubic;
    real    vga_gain     [0:5];
    real    vga_high_hz  [0:5];
    real    vga_square   [0:5];
    real    vga_cube     [0:5];
    real    vga_fifth    [0:5];
    real    vga_low      [0:5];
    real    vga_high     [0:5];
    real    dac_step, dac_weight [0:5], dac_half;
    real    lna_offset, vga_offset, comparator_offset, pedestal;
    real    noise_record_rms, noise_record_hz, noise_reset_rms, noise_reset_hz;
    real    comparator_noise_rms;
    real    lna_gain, lna_sign;

    function automatic real required(input string name);
        foreach (table_name[i])
            if (table_name[i] == name)
                return table_value[i];
        $fatal(1, "annec_channel: %s holds no value for %s", parameter_file, name);
        return 0.0;
    endfunction

    function automatic void read_table();
        int    handle, line_number, count;
        string line, name, rest;
        real   value;

        if (!$value$plusargs("annec_params=%s", parameter_file))
            $fatal(1, "annec_channel: no parameter file, give +annec_params=FILE");
        handle = $fopen(parameter_file, "r");
        if (handle == 0)
            $fatal(1, "annec_channel: can't open %s", parameter_file);
        line_number = 0;
        line = "";
        while ($fgets(line, handle) != 0) begin
            line_number++;
            name = "";
            rest = "";
            count = $sscanf(line, "%s", name);
            if (count >= 1 && name.len() != 0 && name.substr(0, 0) != "#") begin
                count = $sscanf(line, "%s %g %s", name, value, rest);
                if (count < 2 || (count == 3 && rest.substr(0, 0) != "#"))
                    $fatal(1, "annec_channel: %s line %0d is not 'name value'", parameter_file, line_number);
                table_name.push_back(name);
                table_value.push_back(value);
            end
            line = "";
        end
        $fclose(handle);
    endfunction

    // ------------------------------------------------------------------
    // Mismatch draws
    // ------------------------------------------------------------------
    int draw_seed;
    int noise_seed;

    function automatic real draw_normal();
        return $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real noise_normal();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // The fitted polynomial turns back beyond the swept range, where the
    // VGA itself saturates. Its input is clamped at the first turning
    // point on each side, so the static transfer stays monotonic.
    function automatic real slope_at(input int code, input real volts);
        return 1.0 + 2.0 * vga_square[code] * volts + 3.0 * vga_cube[code] * volts ** 2
               + 5.0 * vga_fifth[code] * volts ** 4;
    endfunction

    function automatic real turning_point(input int code, input real direction);
        real volts;
        volts = 0.0;
        while (volts < 1.0 && slope_at(code, direction * (volts + 1.0e-4)) > 0.0)
            volts += 1.0e-4;
        return direction * volts;
    endfunction

    function automatic void load();
        real loop_real, loop_imag, divider;
        if (loaded)
            return;
        read_table();

        lna_loop_gain      = required("lna_loop_gain");
        lna_loop_phase_deg = required("lna_loop_phase_deg");
        lna_input_cap      = required("lna_input_cap");
        lna_low_hz         = required("lna_low_hz");
        lna_high_hz        = required("lna_high_hz");
        chain_cubic        = required("chain_cubic");
        lna_sign           = required("lna_sign");
        for (int code = 0; code < 6; code++) begin
            vga_gain[code]    = required($sformatf("vga_gain_%0d", code));
            vga_high_hz[code] = required($sformatf("vga_high_hz_%0d", code));
            vga_square[code]  = required($sformatf("vga_square_%0d", code));
            vga_cube[code]    = required($sformatf("vga_cube_%0d", code));
            vga_fifth[code]   = required($sformatf("vga_fifth_%0d", code));
            vga_high[code]    = turning_point(code, 1.0);
            vga_low[code]     = turning_point(code, -1.0);
        end
        dac_step         = required("dac_step");
        dac_half         = required("dac_half");
        noise_record_rms = required("noise_record_rms");
        noise_record_hz  = required("noise_record_hz");
        noise_reset_rms  = required("noise_reset_rms");
        noise_reset_hz   = required("noise_reset_hz");
        comparator_noise_rms = required("comparator_noise_rms");

        // Loop gain and divider
        loop_real = lna_loop_gain * $cos(lna_loop_phase_deg * PI / 180.0);
        loop_imag = lna_loop_gain * $sin(lna_loop_phase_deg * PI / 180.0);
        divider   = ELECTRODE / (ELECTRODE + ROUTING + lna_input_cap);
        lna_gain  = (CS / CF) * lna_loop_gain
                    / $sqrt((1.0 + loop_real) ** 2 + loop_imag ** 2) * divider;

        // Offsets and DAC bits of this seed, which +annec_seed overrides
        if (!$value$plusargs("annec_seed=%d", draw_seed))
            draw_seed = SEED;
        noise_seed = draw_seed + 7919;
        lna_offset = required("lna_offset") + required("lna_offset_sigma") * draw_normal();
        vga_offset = required("vga_offset") + required("vga_offset_sigma") * draw_normal();
        comparator_offset = required("comparator_offset")
                            + required("comparator_offset_sigma") * draw_normal();
        for (int b = 0; b < 6; b++)
            dac_weight[b] = (2.0 ** b) + required("dac_unit_sigma") * $sqrt(2.0 ** b) * draw_normal();
        dac_half = dac_half * (1.0 + required("dac_unit_sigma") * draw_normal());

        // The release pedestal is drawn last, so the earlier draws of a seed
        // are those of the records made before it existed.
        pedestal = required("pedestal") + required("pedestal_sigma") * draw_normal();
        loaded = 1;
    endfunction

    initial load();

    // ------------------------------------------------------------------
    // Test controls
    // ------------------------------------------------------------------
    bit  noise_forced = 0;
    real forced_comparator_rms, forced_channel_rms;

    task set_offset(input real volts);
        load();
        lna_offset        = 0.0;
        vga_offset        = volts;
        comparator_offset = 0.0;
        pedestal          = 0.0;
    endtask

    task set_noise(input real comparator_rms, input real channel_rms);
        load();
        noise_forced          = 1;
        forced_comparator_rms = comparator_rms;
        forced_channel_rms    = channel_rms;
    endtask

    // ------------------------------------------------------------------
    // Static transfer
    // ------------------------------------------------------------------
    function automatic int gain_code(input logic [2:0] code);
        return (code > 3'd5) ? 5 : int'(code);
    endfunction

    // Trim voltage at the VGA port 1 input. The P load takes the units of
    // the set bits and the N load the rest, plus the HALF unit.
    function automatic real trim_volts(input int code, input bit half_on);
        real set_units, all_units;
        set_units = 0.0;
        all_units = 0.0;
        for (int b = 0; b < 6; b++) begin
            all_units += dac_weight[b];
            if (code[b])
                set_units += dac_weight[b];
        end
        return dac_step * (set_units - all_units / 2.0 - (half_on ? dac_half : 0.0));
    endfunction

    function automatic real vga_static(input int code, input real input_volts);
        real volts;
        volts = (input_volts > vga_high[code]) ? vga_high[code]
              : (input_volts < vga_low[code])  ? vga_low[code] : input_volts;
        return vga_gain[code] * (volts + vga_square[code] * volts ** 2
                                 + vga_cube[code] * volts ** 3 + vga_fifth[code] * volts ** 5);
    endfunction

    function automatic real residual(input int code);
        load();
        return vga_static(5, lna_offset + vga_offset + trim_volts(code, 1'b0));
    endfunction

    // The pedestal is left at the LNA output as the chains turn off, and
    // is given at the output at maximum gain.
    function automatic real pedestal_input();
        return pedestal / vga_gain[5];
    endfunction

    function automatic real released(input int code);
        load();
        return vga_static(5, lna_offset + pedestal_input() + vga_offset + trim_volts(code, 1'b0));
    endfunction

    function automatic int right_code();
        int  best;
        real best_magnitude, magnitude;
        load();
        best = 0;
        best_magnitude = 1.0e9;
        for (int code = 0; code < 64; code++) begin
            magnitude = residual(code);
            if (magnitude < 0.0)
                magnitude = -magnitude;
            if (magnitude < best_magnitude) begin
                best = code;
                best_magnitude = magnitude;
            end
        end
        return best;
    endfunction

    // ------------------------------------------------------------------
    // Time steps
    // ------------------------------------------------------------------
    real step_s;
    real lna_band, lna_smooth, vga_smooth, channel_noise;
    real previous_vin;
    real vga_input;

    function automatic real pole(input real hz);
        return 1.0 - $exp(-2.0 * PI * hz * step_s);
    endfunction

    initial begin
        step_s        = STEP_NS * 1.0e-9;
        lna_band      = 0.0;
        lna_smooth    = 0.0;
        vga_smooth    = 0.0;
        channel_noise = 0.0;
        previous_vin  = 0.0;
        vout          = 0.0;
        cmp           = 1'b0;
    end

    always #(STEP_NS) begin : step
        int  code;
        real chain_decay, noise_rms, noise_hz, memory;

        code = gain_code(gain);

        // LNA: high pass by the chains across Cf, which conduct more
        // as each side swings, low pass by the output load
        if (vmosr) begin
            chain_decay = 2.0 * PI * lna_low_hz * step_s
                          * (1.0 + chain_cubic * (lna_band / 2.0) ** 2);
            lna_band = lna_band * $exp(-chain_decay)
                       + lna_sign * lna_gain * (vin - previous_vin);
        end else begin
            lna_band = 0.0;
        end
        previous_vin = vin;
        lna_smooth  += pole(lna_high_hz) * (lna_band - lna_smooth);

        // VGA
        vga_input   = lna_smooth + lna_offset + (vmosr ? pedestal_input() : 0.0)
                      + vga_offset + trim_volts(int'(trim), half);
        vga_smooth += pole(vga_high_hz[code]) * (vga_static(code, vga_input) - vga_smooth);

        // Channel noise, a first-order process of the state's own rms
        if (noise_forced) begin
            noise_rms = forced_channel_rms;
            noise_hz  = vmosr ? noise_record_hz : noise_reset_hz;
        end else if (vmosr) begin
            noise_rms = noise_record_rms * vga_gain[code] / vga_gain[5];
            noise_hz  = noise_record_hz;
        end else begin
            noise_rms = noise_reset_rms * vga_gain[code] / vga_gain[5];
            noise_hz  = noise_reset_hz;
        end
        memory = $exp(-2.0 * PI * noise_hz * step_s);
        channel_noise = memory * channel_noise
                        + noise_rms * $sqrt(1.0 - memory ** 2) * noise_normal();

        vout = vga_smooth + channel_noise;
    end

    // ------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------
    // CMP is 1 when OUTP is above OUTN by more than the offset.
    always @(posedge ckc) begin : decide
        real noise_rms;
        noise_rms = noise_forced ? forced_comparator_rms : comparator_noise_rms;
        cmp <= (vout + noise_rms * noise_normal() > comparator_offset);
    end

endmodule
