// ----------------------------------------------------------------------------
// sequencer.sv : receiver power sequencer on the light detector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int DEBOUNCE_CYCLES    = 8,
    parameter int BLANK_CYCLES       = 64,
    parameter int SLEEP_BLANK_CYCLES = 256,
    parameter int RESET_BLANK_CYCLES = 128,
    parameter int SETTLE_CYCLES      = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic light_raw,
    input  logic low_range,
    output logic rx_en,
    output logic light
);

    // ========================================================================
    // Sizes
    // ========================================================================

    // The reset's blank is counted inside the sleep blank, so it can be no
    // longer.
    if (RESET_BLANK_CYCLES < 0 || RESET_BLANK_CYCLES > SLEEP_BLANK_CYCLES) begin : reset_blank_check
        $error("RESET_BLANK_CYCLES must lie between 0 and SLEEP_BLANK_CYCLES");
    end

    localparam int BLANK_MAX      = (SLEEP_BLANK_CYCLES > BLANK_CYCLES) ? SLEEP_BLANK_CYCLES : BLANK_CYCLES;
    localparam int TIMER_MAX      = (SETTLE_CYCLES > BLANK_MAX) ? SETTLE_CYCLES : BLANK_MAX;
    localparam int TIMER_WIDTH    = $clog2(TIMER_MAX + 1);
    localparam int DEBOUNCE_WIDTH = $clog2(DEBOUNCE_CYCLES + 1);

    typedef enum logic [1:0] {
        SLEEP  = 2'd0,
        SETTLE = 2'd1,
        ACTIVE = 2'd2
    } state_t;

    state_t                    state;
    state_t                    next_state;
    logic [1:0]                sync;
    logic                      light_sync;
    logic [2:0]                range_sync;
    logic                      range_changed;
    logic                      restart;
    logic [TIMER_WIDTH-1:0]    timer;
    logic [DEBOUNCE_WIDTH-1:0] run;
    logic                      blanked;
    logic                      wanted;
    logic                      debounced;

    // ========================================================================
    // Synchroniser
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], light_raw};
    end

    assign light_sync = sync[1];

    // The third flop holds the last synchronised range, to see it change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) range_sync <= 3'b000;
        else        range_sync <= {range_sync[1:0], low_range};
    end

    assign range_changed = range_sync[2] ^ range_sync[1];

    // ========================================================================
    // Debounce
    // ========================================================================
    // The timer counts clocks since the last state change, which disturbs
    // the detector. SLEEP blanks longer than ACTIVE because the sleep path
    // lifts the cathode and pushes charge onto pd_bias, which then takes
    // up to about 3 us to bleed through the detector's diode.

    assign blanked   = (state == SLEEP)  ? (timer < TIMER_WIDTH'(SLEEP_BLANK_CYCLES)) :
                       (state == ACTIVE) ? (timer < TIMER_WIDTH'(BLANK_CYCLES)) : 1'b0;
    assign wanted    = (state == SLEEP) ? light_sync : !light_sync;
    assign debounced = !blanked && wanted && (run == DEBOUNCE_WIDTH'(DEBOUNCE_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                          run <= '0;
        else if (restart)                    run <= '0;
        else if (blanked || !wanted)         run <= '0;
        else if (run != DEBOUNCE_WIDTH'(DEBOUNCE_CYCLES))
                                             run <= run + 1'b1;
    end

    // ========================================================================
    // States
    // ========================================================================

    // A range change in SETTLE or ACTIVE starts SETTLE again, because the
    // offset loop has to take up the new full scale before data is valid.
    always_comb begin
        next_state = state;
        case (state)
            SLEEP:   if (debounced) next_state = SETTLE;
            SETTLE:  if (!range_changed && timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
                         if (light_sync) next_state = ACTIVE;
                         else            next_state = SLEEP;
                     end
            ACTIVE:  if (debounced)          next_state = SLEEP;
                     else if (range_changed) next_state = SETTLE;
            default: next_state = SLEEP;
        endcase
    end

    assign restart = (next_state != state) || (state == SETTLE && range_changed);

    // A reset drops rx_en, which the analog blocks take as a sleep entry, so
    // the detector may report light for about 3 us after it. The timer
    // therefore starts inside the sleep blank, RESET_BLANK_CYCLES before its
    // end, and not at its start, so that the first wake after power-up comes
    // 5 us sooner.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SLEEP;
            timer <= TIMER_WIDTH'(SLEEP_BLANK_CYCLES - RESET_BLANK_CYCLES);
        end else begin
            state <= next_state;
            if (restart)                                 timer <= '0;
            else if (timer != TIMER_WIDTH'(TIMER_MAX))   timer <= timer + 1'b1;
        end
    end

    // ========================================================================
    // Outputs
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_en <= 1'b0;
            light <= 1'b0;
        end else begin
            rx_en <= (next_state != SLEEP);
            light <= (next_state == ACTIVE);
        end
    end

endmodule
