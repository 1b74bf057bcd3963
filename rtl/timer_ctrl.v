// Controller of the auto-calibrating timer, in cycles of 24 clocks.
// A calibration cycle ramps the master in clocks 2 to 17, senses it from mid-clock 18 to
// mid-clock 20 and integrates its error in clock 19. At clock 20 it counts the window flags,
// and three flag-free cycles in a row raise ready while two outside cycles drop it. A cycle
// that finds measure high at clock 0 discharges the slave and opens its slot instead.
// Every port is a scalar, because d_cosim orders the bits of a vector port MSB first.

`timescale 1ns / 1ps

module timer_ctrl (
    input  wire clk,
    input  wire rst_n,
    input  wire measure,
    input  wire above,
    input  wire below,
    output wire preset,
    output reg  rst_m,
    output reg  run_m,
    output reg  sample,
    output reg  integr,
    output reg  rst_s,
    output reg  slot,
    output reg  ready
);

    localparam LAST_CLOCK = 5'd23;
    localparam UPDATE_CLOCK = 5'd20;
    localparam CLEAN_TO_RISE = 3'd3;
    localparam OUTSIDE_TO_FALL = 3'd2;

    // clock of the cycle that the last rising edge began
    reg  [4:0] clock_index;
    reg        measuring;
    reg  [2:0] clean_count;
    reg  [2:0] outside_count;
    reg        next_measuring;

    wire [4:0] next_clock = (clock_index == LAST_CLOCK) ? 5'd0 : clock_index + 5'd1;

    // An unknown flag takes the else branch below, so it counts as outside.
    wire flag_free = ~above & ~below;

    // An unknown request takes the else branch, so the cycle calibrates.
    always @(*) begin
        if (next_clock != 5'd0)
            next_measuring = measuring;
        else if (measure)
            next_measuring = 1'b1;
        else
            next_measuring = 1'b0;
    end

    assign preset = ~rst_n;

    // clock 23 before the first edge, so the first edge after reset begins clock 0
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clock_index <= LAST_CLOCK;
            measuring <= 1'b0;
            rst_m <= 1'b1;
            run_m <= 1'b0;
            integr <= 1'b0;
            rst_s <= 1'b1;
            slot <= 1'b0;
        end else begin
            clock_index <= next_clock;
            measuring <= next_measuring;
            rst_m <= !next_measuring && next_clock <= 5'd1;
            run_m <= !next_measuring && next_clock >= 5'd2 && next_clock <= 5'd17;
            integr <= !next_measuring && next_clock == 5'd19;
            rst_s <= next_measuring && next_clock <= 5'd1;
            slot <= next_measuring && next_clock >= 5'd2 && next_clock <= 5'd21;
        end
    end

    // sense switch from mid-clock 18 to mid-clock 20
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample <= 1'b0;
        else
            sample <= !measuring && (clock_index == 5'd18 || clock_index == 5'd19);
    end

    // window counts, at clock 20 of a calibration cycle only
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_count <= 3'd0;
            outside_count <= 3'd0;
            ready <= 1'b0;
        end else if (!measuring && next_clock == UPDATE_CLOCK) begin
            if (flag_free) begin
                outside_count <= 3'd0;
                if (clean_count != CLEAN_TO_RISE)
                    clean_count <= clean_count + 3'd1;
                if (clean_count + 3'd1 >= CLEAN_TO_RISE)
                    ready <= 1'b1;
            end else begin
                clean_count <= 3'd0;
                if (outside_count != OUTSIDE_TO_FALL)
                    outside_count <= outside_count + 3'd1;
                if (outside_count + 3'd1 >= OUTSIDE_TO_FALL)
                    ready <= 1'b0;
            end
        end
    end

endmodule
