// ---------------------------------------------------------------------------
// ib_seq_tb.sv   Self-checking bench of the wake sequencer
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// ---------------------------------------------------------------------------
// One sequencer against its reference model
// ---------------------------------------------------------------------------

module ib_seq_check #(
    parameter int FC_CYCLES    = 4,
    parameter int READY_CYCLES = 12
) (
    input logic clk,
    input logic rst_n,
    input logic wake
);

    logic pd;
    logic fc;
    logic ready;
    int   failures = 0;

    ib_seq #(
        .FC_CYCLES    (FC_CYCLES),
        .READY_CYCLES (READY_CYCLES)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .pd    (pd),
        .fc    (fc),
        .ready (ready)
    );

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------

    // Rising clock edges are counted from wake; the first two belong to the
    // synchroniser, fc rises on the third.
    localparam int FC_EDGE    = 3;
    localparam int FALL_EDGE  = FC_EDGE + FC_CYCLES;
    localparam int READY_EDGE = FALL_EDGE + READY_CYCLES;

    logic awake;
    int   edges = 0;

    assign awake = wake & rst_n;

    always @(posedge clk) begin
        if (awake === 1'b1 && edges < READY_EDGE) edges <= edges + 1;
    end

    always @(awake) begin
        if (awake !== 1'b1) edges = 0;
    end

    logic pd_expected;
    logic fc_expected;
    logic ready_expected;

    assign pd_expected    = (awake !== 1'b1);
    assign fc_expected    = (awake === 1'b1) && edges >= FC_EDGE && edges < FALL_EDGE;
    assign ready_expected = (awake === 1'b1) && edges >= READY_EDGE;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    function automatic void fail(string what);
        failures++;
        $display("FAIL  %0.3f ns  FC_CYCLES=%0d READY_CYCLES=%0d  %s  pd=%b fc=%b ready=%b expected %b%b%b",
                 $realtime, FC_CYCLES, READY_CYCLES, what, pd, fc, ready,
                 pd_expected, fc_expected, ready_expected);
    endfunction

    // $isunknown of Icarus 13 can report a known concatenation as unknown,
    // hence the reduction idiom, which yields x for any x or z bit.
    function automatic void compare(string where);
        if ((^{pd, fc, ready}) === 1'bx)
            fail({"unknown output at ", where});
        else if ({pd, fc, ready} !== {pd_expected, fc_expected, ready_expected})
            fail({"mismatch at ", where});
    endfunction

    always @(negedge clk) compare("clock fall");

    always @(wake or rst_n) begin
        #0.001;
        if (pd !== ~(wake & rst_n)) fail("pd does not follow wake and rst_n");
        #1;
        compare("input change");
    end

    // The gated clock must stay low in sleep and once ready has settled.
    logic ready_settled;

    always @(negedge clk or negedge awake) begin
        if (!awake) ready_settled <= 1'b0;
        else        ready_settled <= ready;
    end

    always @(posedge dut.gclk) begin
        if (awake !== 1'b1)         fail("gated clock runs in sleep");
        if (ready_settled === 1'b1) fail("gated clock runs after ready");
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

    ib_seq_check #(.FC_CYCLES(4),  .READY_CYCLES(12)) nominal (.clk(clk), .rst_n(rst_n), .wake(wake));
    ib_seq_check #(.FC_CYCLES(1),  .READY_CYCLES(1)) shortest (.clk(clk), .rst_n(rst_n), .wake(wake));
    ib_seq_check #(.FC_CYCLES(16), .READY_CYCLES(3)) longest  (.clk(clk), .rst_n(rst_n), .wake(wake));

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
        if ((^{nominal.pd, nominal.fc, nominal.ready,
               shortest.pd, shortest.fc, shortest.ready,
               longest.pd, longest.fc, longest.ready}) === 1'bx) begin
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

        $display("case  wake falling during fc");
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
