// ---------------------------------------------------------------------------
// ib_seq.sv   Wake sequencer of the bias generator
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// 17 edges put ready 4.70 us after a wake that comes 60 ns after a clock
// edge, and at most 4.95 us after any wake by the count.
module ib_seq #(
    parameter int READY_CYCLES = 17
) (
    input  logic clk,
    input  logic rst_n,
    output logic ready
);

    // -----------------------------------------------------------------------
    // Counter sizing
    // -----------------------------------------------------------------------

    localparam int COUNT_WIDTH = (READY_CYCLES > 1) ? $clog2(READY_CYCLES) : 1;

    localparam logic [COUNT_WIDTH-1:0] READY_LOAD = COUNT_WIDTH'(READY_CYCLES - 1);

    if (READY_CYCLES < 1) begin : bad_cycles
        $error("ib_seq: READY_CYCLES must be at least 1");
    end

    // -----------------------------------------------------------------------
    // Clock gate
    // -----------------------------------------------------------------------

    // The sequencer sits on a rail that is off in sleep. rst_n comes from
    // the always-on gates of ib_rail, which hold it low while wake or the
    // reset pin is low and until the rail is valid. The internal reset is
    // its inverse, a gate rather than an alias of the port, so that a
    // simulation that starts with rst_n low sees the reset's edge.
    logic reset;
    logic enable;
    logic gclk;

    assign reset  = ~rst_n;
    assign enable = ~reset & ~ready;

    // The latch-based kit cell holds GCLK low in sleep, so no flop toggles
    // while clk keeps running. Synthesis must keep it as this instance.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (enable)
    );

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    logic [1:0] sync;
    logic       run;

    always_ff @(posedge gclk or posedge reset) begin
        if (reset) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run = sync[1];

    // -----------------------------------------------------------------------
    // Ready
    // -----------------------------------------------------------------------

    // ib_rail times the fast charge from pd's fall. The sequencer counts
    // READY_CYCLES gated edges from run and raises ready on the last, straight
    // from a flop. ib_rail latches it and then switches this rail off.
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge gclk or posedge reset) begin
        if (reset) begin
            ready <= 1'b0;
            count <= '0;
        end else if (run && !ready) begin
            if (count == READY_LOAD) ready <= 1'b1;
            else                     count <= count + 1'b1;
        end
    end

endmodule
