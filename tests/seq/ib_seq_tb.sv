// ---------------------------------------------------------------------------
// ib_seq_tb.sv   Self-checking bench of the wake sequencer
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// ---------------------------------------------------------------------------
// One sequencer behind a model of its always-on gates
// ---------------------------------------------------------------------------

module ib_seq_check #(
    parameter int READY_CYCLES = 7
) (
    input logic clk,
    input logic rst_n,
    input logic wake
);

    int failures = 0;

    // -----------------------------------------------------------------------
    // Always-on gates and switched rail
    // -----------------------------------------------------------------------

    // ib_rail in behaviour: pd from the pins, the rail valid some time after
    // pd falls and gone some time after it rises or after ready is latched,
    // run once the rail is valid. The transistor runs give rail delays of
    // tens of nanoseconds.
    localparam realtime RAIL_RISE = 30.0;
    localparam realtime RAIL_OK   = 60.0;
    localparam realtime RAIL_FALL = 100.0;

    logic pd;
    logic rail = 1'b0;
    logic valid = 1'b0;
    logic run;
    logic ready = 1'b0;
    logic rail_on;

    assign pd      = ~(wake & rst_n);
    assign rail_on = ~pd & ~ready;
    assign run     = rail_on & valid;

    always @(rail_on) begin
        if (rail_on !== 1'b1) begin
            valid = 1'b0;
            #(RAIL_FALL) if (rail_on !== 1'b1) rail = 1'b0;
        end else begin
            #(RAIL_RISE) if (rail_on === 1'b1) rail = 1'b1;
            #(RAIL_OK)   if (rail_on === 1'b1) valid = 1'b1;
        end
    end

    // The clock runs from pd's fall until ready, so that run, which follows
    // the rail, reaches the clock gate as an asynchronous enable. An
    // unpowered sequencer sees nothing defined at its inputs, and its flops
    // come back unknown with the rail.
    logic seq_clk;
    logic seq_rst_n;
    logic seq_ready;

    assign seq_clk   = rail ? (clk & ~pd & ~ready) : 1'bx;
    assign seq_rst_n = rail ? run                   : 1'bx;

    always @(rail) begin
        if (rail === 1'b0) begin
            force dut.sync  = 'x;
            force dut.ready = 1'bx;
            force dut.count = 'x;
            #0.001;
            release dut.sync;
            release dut.ready;
            release dut.count;
        end
    end

    ib_seq #(
        .READY_CYCLES (READY_CYCLES)
    ) dut (
        .clk   (seq_clk),
        .rst_n (seq_rst_n),
        .ready (seq_ready)
    );

    // ready latch: set by the sequencer's ready while it runs, cleared by pd
    always @(pd or seq_ready or run) begin
        if (pd === 1'b1)                              ready = 1'b0;
        else if (run === 1'b1 && seq_ready === 1'b1)  ready = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------

    // Rising clock edges are counted from run; the first two belong to the
    // synchroniser, and ready rises on the last of READY_CYCLES more. It
    // then holds until pd, whatever the rail does.
    localparam int READY_EDGE = 2 + READY_CYCLES;

    int edges = 0;
    logic held = 1'b0;

    always @(posedge clk) begin
        if (run === 1'b1 && edges < READY_EDGE) edges <= edges + 1;
    end

    always @(run) begin
        if (run !== 1'b1) edges = 0;
    end

    always @(posedge clk) begin
        if (run === 1'b1 && edges == READY_EDGE - 1) held <= 1'b1;
    end

    always @(pd) begin
        if (pd !== 1'b0) held = 1'b0;
    end

    logic ready_expected;

    assign ready_expected = held;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    function automatic void fail(string what);
        failures++;
        $display("FAIL  %0.3f ns  READY_CYCLES=%0d  %s  pd=%b ready=%b expected %b",
                 $realtime, READY_CYCLES, what, pd, ready, ready_expected);
    endfunction

    // $isunknown of Icarus 13 can report a known concatenation as unknown,
    // hence the reduction idiom, which yields x for any x or z bit.
    function automatic void compare(string where);
        if ((^{pd, ready}) === 1'bx)
            fail({"unknown output at ", where});
        else if (ready !== ready_expected)
            fail({"mismatch at ", where});
        else if (run === 1'b1 && seq_ready === 1'bx)
            fail({"unknown sequencer output while running at ", where});
    endfunction

    always @(negedge clk) compare("clock fall");

    always @(wake or rst_n) begin
        #0.001;
        if (pd !== ~(wake & rst_n)) fail("pd does not follow wake and rst_n");
        #1;
        compare("input change");
    end

    // The outputs are known at every moment, the rail's comings and goings
    // included.
    always @(ready or pd) begin
        if ((^{pd, ready}) === 1'bx) fail("unknown output");
    end

    // The gated clock must stay low in sleep and once ready has settled.
    logic ready_settled;

    always @(negedge clk or negedge run) begin
        if (!run) ready_settled <= 1'b0;
        else      ready_settled <= ready;
    end

    always @(posedge dut.gclk) begin
        if (rail === 1'b1 && run !== 1'b1) fail("gated clock runs in sleep");
        if (ready_settled === 1'b1)        fail("gated clock runs after ready");
    end

endmodule

// ---------------------------------------------------------------------------
// Stimulus
// ---------------------------------------------------------------------------

module ib_seq_tb;

    localparam realtime PERIOD   = 250.0;
    localparam int      LONGEST  = 32;
    localparam int      SLEEP    = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic wake;

    always #(PERIOD / 2) clk = ~clk;

    ib_seq_check #(.READY_CYCLES(17)) nominal  (.clk(clk), .rst_n(rst_n), .wake(wake));
    ib_seq_check #(.READY_CYCLES(1))  shortest (.clk(clk), .rst_n(rst_n), .wake(wake));
    ib_seq_check #(.READY_CYCLES(20)) longest  (.clk(clk), .rst_n(rst_n), .wake(wake));

    // Offsets after a rising clock edge; zero is left out because the order
    // of two simultaneous events is not defined in zero-delay RTL.
    realtime offsets [] = '{0.5, 1.0, 5.0, 25.0, 50.0, 75.0, 100.0, 120.0, 124.0, 124.5,
                            125.5, 126.0, 130.0, 150.0, 175.0, 200.0, 225.0, 245.0,
                            249.0, 249.5};

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wake_after_edge(realtime offset);
        @(posedge clk);
        #(offset) wake = 1'b1;
    endtask

    task automatic sleep_after_edge(realtime offset);
        @(posedge clk);
        #(offset) wake = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    initial begin
        int failures;

        $display("case  reset at power-up");
        rst_n = 1'b0;
        wake  = 1'b0;
        #1;
        if ((^{nominal.pd, nominal.ready, shortest.pd, shortest.ready,
               longest.pd, longest.ready}) === 1'bx) begin
            nominal.fail("unknown output after reset");
        end
        clocks(SLEEP);

        $display("case  wake blocked by rst_n");
        wake = 1'b1;
        clocks(SLEEP);
        rst_n = 1'b1;
        clocks(LONGEST);
        sleep_after_edge(60.0);
        clocks(SLEEP);

        $display("case  wake swept across a clock period");
        foreach (offsets[i]) begin
            wake_after_edge(offsets[i]);
            clocks(LONGEST);
            sleep_after_edge(offsets[(i + 7) % offsets.size()]);
            clocks(SLEEP);
        end

        $display("case  wake falling before ready");
        wake_after_edge(60.0);
        clocks(4);
        sleep_after_edge(30.0);
        clocks(SLEEP);
        wake_after_edge(190.0);
        clocks(LONGEST);
        sleep_after_edge(10.0);
        clocks(SLEEP);

        $display("case  wake falling during settling");
        wake_after_edge(80.0);
        clocks(10);
        sleep_after_edge(140.0);
        clocks(SLEEP);

        $display("case  wake shorter than the synchroniser");
        wake_after_edge(40.0);
        #(PERIOD) wake = 1'b0;
        clocks(SLEEP);

        $display("case  wake falling while the rail rises");
        wake_after_edge(100.0);
        #(20.0) wake = 1'b0;
        #(250.0) wake = 1'b1;
        clocks(LONGEST);
        sleep_after_edge(90.0);
        #(250.0) wake = 1'b1;
        clocks(LONGEST);
        sleep_after_edge(15.0);
        clocks(SLEEP);

        $display("case  rst_n while awake");
        wake_after_edge(70.0);
        clocks(9);
        #(30.0) rst_n = 1'b0;
        #(100.0) rst_n = 1'b1;
        clocks(LONGEST);

        $display("case  rst_n while ready");
        #(20.0) rst_n = 1'b0;
        #(60.0) rst_n = 1'b1;
        clocks(LONGEST);
        sleep_after_edge(200.0);
        clocks(SLEEP);

        failures = nominal.failures + shortest.failures + longest.failures;
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
