// ----------------------------------------------------------------------------
// seq_reset.sv : unknown outputs of the sequencer after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset;

    localparam real CLOCK_NS = 40.0;
    localparam int  RESETS   = 6;
    localparam int  CLOCKS   = 4000;

    // Every input, the clock too, stays X until reset is applied, and nothing
    // in the sequencer is initialised. A running clock with rst_n at X would
    // take the flops' else branch and hide a missing reset.
    logic clk;
    logic rst_n;
    logic light_raw;
    logic low_range;
    logic rx_en;
    logic light;

    bit clock_on = 1'b0;
    always #(CLOCK_NS / 2.0) if (clock_on) clk = ~clk;

    sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .light_raw (light_raw),
        .low_range (low_range),
        .rx_en     (rx_en),
        .light     (light)
    );

    // ========================================================================
    // Checks on both clock edges
    // ========================================================================

    bit checking = 1'b0;
    int unknown_outputs = 0;
    int checked_edges = 0;
    int active_clocks = 0;
    int settle_clocks = 0;

    always @(clk) begin
        if (checking) begin
            checked_edges++;
            if ($isunknown(rx_en) || $isunknown(light)) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("unknown output at %0.1f ns: rx_en %b, light %b", $realtime, rx_en, light);
            end
            if (clk && light === 1'b1)                     active_clocks++;
            if (clk && rx_en === 1'b1 && light === 1'b0) settle_clocks++;
        end
    end

    // ========================================================================
    // Stimulus
    // ========================================================================
    // light_raw runs in random spans, long and short against the debounce,
    // the blanks and SETTLE, and low_range toggles now and then. Resets come
    // at random times off the clock edges, one of them only 1 ns long.

    int seed = 20261221;

    task automatic run_light(input int spans);
        int span;
        repeat (spans) begin
            span = $urandom_range(12, 1) == 1 ? $urandom_range(600, 200) : $urandom_range(12, 1);
            light_raw = $urandom_range(1, 0);
            repeat (span) begin
                #(CLOCK_NS);
                if ($urandom_range(400, 1) == 1) low_range = ~low_range;
            end
        end
    endtask

    task automatic apply_reset(input real length_ns);
        #($urandom_range(39, 1) + 0.37);
        rst_n = 1'b0;
        checking = 1'b1;
        #(length_ns);
        rst_n = 1'b1;
    endtask

    initial begin
        void'($urandom(seed));
        clk       = 1'bx;
        rst_n     = 1'bx;
        light_raw = 1'bx;
        low_range = 1'bx;
        #(7.3 * CLOCK_NS);

        // first reset, with the inputs known from its start
        #(0.37);
        rst_n     = 1'b0;
        checking  = 1'b1;
        light_raw = 1'b0;
        low_range = 1'b0;
        #(1.0);
        clk       = 1'b0;
        clock_on  = 1'b1;
        #(3.5 * CLOCK_NS);
        rst_n     = 1'b1;

        for (int reset = 1; reset < RESETS; reset++) begin
            run_light(CLOCKS / 40);
            if (reset == RESETS / 2) apply_reset(1.0);
            else                     apply_reset($urandom_range(5, 1) * CLOCK_NS);
        end
        run_light(CLOCKS / 40);

        // the stimulus must have reached every state
        if (active_clocks == 0 || settle_clocks == 0)
            $fatal(1, "the stimulus never reached SETTLE and ACTIVE");

        $display("%0d resets, %0d clock edges checked, %0d in SETTLE, %0d in ACTIVE",
                 RESETS, checked_edges, settle_clocks, active_clocks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
