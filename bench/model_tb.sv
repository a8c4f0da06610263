// ----------------------------------------------------------------------------
// model_tb.sv : model bench records, sweep, eye and bit samples
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module model_tb;

    parameter real STEP_S = 200e-12;
    parameter bit  NOISY  = 1;

    localparam real PI     = 3.141592653589793;
    localparam real UI_S   = 4e-9;
    localparam real EDGE_S = 0.5e-9;
    localparam int  STEPS  = $rtoi(UI_S / STEP_S + 0.5);
    localparam int  PHASES = 10;
    localparam real STEP_PS = STEP_S * 1e12;

    real  light_a = 0.0;
    logic low_range = 1'b0;
    logic rx_en = 1'b1;
    real  clean_v, noisy_v;

    receiver_model #(.STEP_S(STEP_S), .NOISE_ON(0)) clean (
        .iph_a(light_a), .low_range(low_range), .rx_en(rx_en), .vout_v(clean_v));

    generate
        if (NOISY) begin : with_noise
            receiver_model #(.STEP_S(STEP_S), .NOISE_ON(1)) noisy (
                .iph_a(light_a), .low_range(low_range), .rx_en(rx_en), .vout_v(noisy_v));
        end else begin : without_noise
            assign noisy_v = 0.0;
        end
    endgenerate

    // =========================================================================
    // Patterns
    // =========================================================================
    // PRBS7 is x^7 + x^6 + 1 and PRBS15 is x^15 + x^14 + 1, each register
    // seeded with all ones and shifted left, as in the stimulus generator.

    int order = 7;
    logic [14:0] shift = '1;

    function automatic logic next_bit();
        logic bit_out;
        if (order == 7) begin
            bit_out = shift[6] ^ shift[5];
            shift   = {shift[13:0], bit_out} & 15'h7f;
        end else begin
            bit_out = shift[14] ^ shift[13];
            shift   = {shift[13:0], bit_out};
        end
        return bit_out;
    endfunction

    // =========================================================================
    // Sweep
    // =========================================================================
    // A small sine about zero, since the model is linear there. Each point
    // holds a whole number of cycles in a whole number of steps, so the
    // Fourier sums have no leakage; the frequency written is the one run.

    task automatic sweep(input string path);
        int   file, points, cycles, count;
        real  start_hz, stop_hz, wanted, frequency, amplitude, angle;
        real  zt_i, zt_q, out_i, out_q, zt, phase, chain;

        amplitude = 0.2e-6;
        if (!$value$plusargs("start=%f", start_hz) || !$value$plusargs("stop=%f", stop_hz) ||
            !$value$plusargs("points=%d", points) || points < 2)
            $fatal(1, "model_tb: a sweep needs +start, +stop and +points of 2 or more");
        file = $fopen(path, "w");
        $fwrite(file, "# frequency_hz zt_ohm zt_phase_deg chain_ohm\n");

        for (int point = 0; point < points; point++) begin
            wanted    = start_hz * (stop_hz / start_hz) ** (point / (points - 1.0));
            cycles    = $rtoi(wanted * STEP_S * 2000.0) + 10;
            count     = $rtoi(cycles / (wanted * STEP_S) + 0.5);
            frequency = cycles / (count * STEP_S);

            // settle for a fifth of the record, at least 30 ns
            for (int step = 0; step < count / 5 + $rtoi(30e-9 / STEP_S); step++) begin
                light_a = amplitude * $sin(2.0 * PI * frequency * step * STEP_S);
                #(STEP_PS);
            end

            zt_i = 0.0; zt_q = 0.0; out_i = 0.0; out_q = 0.0;
            for (int step = 0; step < count; step++) begin
                angle   = 2.0 * PI * frequency * step * STEP_S;
                light_a = amplitude * $sin(angle);
                #(STEP_PS);
                zt_i  += clean.tia_v * $sin(angle);
                zt_q  += clean.tia_v * $cos(angle);
                out_i += clean_v * $sin(angle);
                out_q += clean_v * $cos(angle);
            end
            zt    = 2.0 * $sqrt(zt_i * zt_i + zt_q * zt_q) / count / amplitude;
            phase = $atan2(zt_q, zt_i) * 180.0 / PI;
            chain = 2.0 * $sqrt(out_i * out_i + out_q * out_q) / count / amplitude;
            $fwrite(file, "%.6e %.6e %.4f %.6e\n", frequency, zt, phase, chain);
        end
        $fclose(file);
    endtask

    // =========================================================================
    // Bit records
    // =========================================================================
    // The light swings from 0 to ipp. The loop settles over the first bits,
    // which are not written. The eye record is the waveform of the last
    // bits; the bit record holds, for every bit, the clean output at each
    // sampling phase and then the noisy less the clean output there.

    task automatic bits(input string path, input bit waveform);
        int   file, total, settle, stride;
        real  ipp, level, target, share, clean_at[PHASES], noise_at[PHASES];
        logic value;

        if (!$value$plusargs("order=%d", order) || !$value$plusargs("bits=%d", total) ||
            !$value$plusargs("settle=%d", settle) || !$value$plusargs("ipp=%f", ipp))
            $fatal(1, "model_tb: a record needs +order, +bits, +settle and +ipp");
        if (order != 7 && order != 15)
            $fatal(1, "model_tb: no PRBS%0d", order);
        stride = STEPS / PHASES;
        if (stride * PHASES != STEPS)
            $fatal(1, "model_tb: %0d phases do not divide %0d steps a bit", PHASES, STEPS);

        file  = $fopen(path, "w");
        level = 0.0;
        if (waveform)
            $fwrite(file, "time vdiff\n");
        else
            $fwrite(file, "# bit, clean output at %0d phases (V), noisy less clean at the same phases (V), first bit %0d\n",
                    PHASES, settle);

        for (int index = 0; index < settle + total; index++) begin
            value  = next_bit();
            target = value ? ipp : 0.0;
            for (int step = 0; step < STEPS; step++) begin
                // the 0.5 ns ramp sampled at the end of each step
                share   = (step + 1) * STEP_S / EDGE_S;
                light_a = share < 1.0 ? level + (target - level) * share : target;
                #(STEP_PS);
                if (index >= settle) begin
                    if (waveform)
                        $fwrite(file, "%.6e %.6e\n", $realtime * 1e-12, clean_v);
                    else if (step % stride == 0) begin
                        clean_at[step / stride] = clean_v;
                        noise_at[step / stride] = noisy_v - clean_v;
                    end
                end
            end
            level = target;
            // one call a bit, since each call costs more than the model's step
            if (index >= settle && !waveform)
                $fwrite(file, "%0d %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e %.5e\n",
                        value, clean_at[0], clean_at[1], clean_at[2], clean_at[3], clean_at[4],
                        clean_at[5], clean_at[6], clean_at[7], clean_at[8], clean_at[9],
                        noise_at[0], noise_at[1], noise_at[2], noise_at[3], noise_at[4],
                        noise_at[5], noise_at[6], noise_at[7], noise_at[8], noise_at[9]);
        end
        $fclose(file);
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    initial begin
        string mode, path;
        int    range_pin;
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", path))
            $fatal(1, "model_tb: +mode and +out are required");
        if ($value$plusargs("low_range=%d", range_pin)) begin
            if (range_pin != 0 && range_pin != 1)
                $fatal(1, "model_tb: +low_range takes 0 or 1, not %0d", range_pin);
            low_range = range_pin[0];
        end
        if (mode == "sweep")
            sweep(path);
        else if (mode == "eye")
            bits(path, 1);
        else if (mode == "bits")
            bits(path, 0);
        else
            $fatal(1, "model_tb: unknown mode %s", mode);
        $finish;
    end

endmodule
