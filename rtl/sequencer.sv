// Test-mode sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int SETTLE = 16,
    parameter int WINDOW = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       en,
    input  logic       dec,
    output logic       lna_en,
    output logic       running,
    output logic       drive,
    output logic       pass,
    output logic       done,
    output logic [5:0] count
);

    // The count port holds at most 63, so WINDOW must stay below 32.
    localparam int SPAN = (SETTLE > WINDOW) ? SETTLE : WINDOW;
    localparam int TIMER_BITS = (SPAN > 1) ? $clog2(SPAN) : 1;
    localparam logic [5:0] PASS_MIN = 6'(2 * WINDOW - 2);

    typedef enum logic [2:0] {
        IDLE,
        ON_SETTLE,
        ON_COUNT,
        OFF_SETTLE,
        OFF_COUNT
    } state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [5:0]            tally;
    logic [5:0]            total;
    logic                  start_meta;
    logic                  start_sync;
    logic                  start_last;
    logic                  start_rise;
    logic                  sample;
    logic                  correct;
    logic                  last_tick;

    // Synchronise start and find its rising edge
    // The chain resets high, so a start held high through reset does not
    // begin a test. A fresh rising edge is needed after rst_n is released.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            start_last <= 1'b1;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    assign start_rise = start_sync & ~start_last;

    // Sample the decision on the falling edge
    // The comparator fires on the rising edge, so dec is taken half a period
    // later to avoid racing the clock path against the data path.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample <= 1'b0;
        else
            sample <= dec;
    end

    // Select the LNA enable
    assign lna_en = running ? drive : en;

    // Score the decision and find the end of each phase
    assign correct   = (state == ON_COUNT) ? sample : ~sample;
    assign last_tick = (state == ON_SETTLE || state == OFF_SETTLE)
                     ? (timer == TIMER_BITS'(SETTLE - 1))
                     : (timer == TIMER_BITS'(WINDOW - 1));
    assign total     = tally + 6'(correct);

    // Step the test
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            timer   <= '0;
            tally   <= '0;
            running <= 1'b0;
            drive   <= 1'b0;
            pass    <= 1'b0;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state   <= ON_SETTLE;
                        timer   <= '0;
                        tally   <= '0;
                        running <= 1'b1;
                        drive   <= 1'b1;
                        pass    <= 1'b0;
                        done    <= 1'b0;
                        count   <= '0;
                    end
                end

                ON_SETTLE, OFF_SETTLE: begin
                    timer <= last_tick ? '0 : timer + 1'b1;
                    if (last_tick && state == ON_SETTLE)
                        state <= ON_COUNT;
                    else if (last_tick)
                        state <= OFF_COUNT;
                end

                ON_COUNT: begin
                    tally <= total;
                    timer <= last_tick ? '0 : timer + 1'b1;
                    if (last_tick) begin
                        state <= OFF_SETTLE;
                        drive <= 1'b0;
                    end
                end

                OFF_COUNT: begin
                    tally <= total;
                    timer <= last_tick ? '0 : timer + 1'b1;
                    if (last_tick) begin
                        state   <= IDLE;
                        running <= 1'b0;
                        count   <= total;
                        pass    <= (total >= PASS_MIN);
                        done    <= 1'b1;
                    end
                end

                default: begin
                    state   <= IDLE;
                    running <= 1'b0;
                    drive   <= 1'b0;
                end
            endcase
        end
    end

endmodule
