// Burst control for morrow_quad. The trim code is held in a register that loads only while the
// macro is powered down, so it never moves inside a burst. The burst request is a level that clears
// the wake-up state asynchronously while it is low and releases it through a two-stage synchroniser,
// so a falling request (or reset) raises PD and drops READY at once, and a request that falls early
// leaves nothing behind for the next one. READY rises WAKE_NS after PD falls, counted in cycles.

`timescale 1ns / 1ps

module quad_ctrl #(
    parameter int CLOCK_HZ = 20_000_000,
    parameter int WAKE_NS  = 2000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       burst,
    input  logic [4:0] trim_code,
    output logic       pd,
    output logic [4:0] trim,
    output logic       ready
);

    localparam int WAKE_CYCLES = (CLOCK_HZ / 1000) * WAKE_NS / 1_000_000;
    localparam int COUNT_BITS  = $clog2(WAKE_CYCLES);

    logic                  idle_n;
    logic                  request_meta, request;
    logic [COUNT_BITS-1:0] count;

    assign idle_n = rst_n && burst;

    // request synchroniser, cleared at once by a low request
    always_ff @(posedge clk or negedge idle_n)
        if (!idle_n) begin
            request_meta <= 1'b0;
            request      <= 1'b0;
        end else begin
            request_meta <= 1'b1;
            request      <= request_meta;
        end

    // PD falls on the edge after the request is through; READY follows WAKE_CYCLES edges later
    always_ff @(posedge clk or negedge idle_n)
        if (!idle_n) begin
            pd    <= 1'b1;
            ready <= 1'b0;
            count <= '0;
        end else begin
            pd <= !request;
            if (!pd && !ready) begin
                count <= count + 1'b1;
                ready <= (count == COUNT_BITS'(WAKE_CYCLES - 1));
            end
        end

    // trim register, loaded only while powered down
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim <= '0;
        else if (pd)
            trim <= trim_code;

endmodule
