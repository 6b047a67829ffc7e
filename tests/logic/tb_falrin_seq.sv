// Falrin sequencer testbench
`timescale 1ps/1ps

module tb_falrin_seq;

    localparam time Period = 1860;
    localparam time HalfPeriod = Period / 2;

    // Edges from an input change to the output, counted on clk_div
    localparam int WakeEdges = 18;        // two synchroniser stages and 16 counted cycles
    localparam int PdEdges = 3;           // two synchroniser stages and the decision
    localparam int CloseEdges = 4;
    localparam int RecountEdges = 24;     // 10 ns pd pulse to the reopened gate
    localparam int ShortRecountEdges = 21;  // 3 ns pd pulse to the reopened gate

    // Analog stand-in timing
    localparam time AmpOkDelay = 10;
    localparam time DecayTime = 5000;
    localparam time GrowTime = 100000;

    logic clk_div = 1'b0;
    logic clock_on = 1'b0;
    logic oscillating = 1'b0;
    logic hold_amp_ok = 1'b0;
    logic pd = 1'b1;
    wire  amp_ok;
    wire  clk_en;
    wire  clk_ready;
    wire  pd_a;

    int failures = 0;
    int checks = 0;
    int edges = 0;
    bit watching = 1'b0;

    int  edge_amp_rise;
    int  edge_pd_rise;
    int  edge_en_rise;
    int  edge_en_fall;
    int  edge_ready_rise;
    int  edge_pda_rise;
    time time_en_fall;
    time time_ready_fall;
    time time_pda_rise;
    int  en_rises;
    int  ready_rises;
    int  pda_rises;
    int  first_ready_edges;
    int  gated_edges = 0;
    int  stray_gated_edges = 0;
    logic [1:0] pd_history = 2'b00;

    falrin_seq dut (
        .clk_div  (clk_div),
        .amp_ok   (amp_ok),
        .pd       (pd),
        .clk_en   (clk_en),
        .clk_ready(clk_ready),
        .pd_a     (pd_a)
    );

    // Run clk_div only while the oscillator does
    always begin
        #(Period / 2);
        clk_div = clock_on ? ~clk_div : 1'b0;
    end

    always @(posedge clk_div)
        edges = edges + 1;

    // Keep the pd levels of the last two clk_div edges
    always @(posedge clk_div)
        pd_history <= {pd_history[0], pd};

    // Count edges of the sequencer's gated clock
    // Once clk_ready is high, an edge is only allowed while pd is high or was
    // high at one of the last two clk_div edges, where the synchroniser holds it.
    always @(posedge dut.clk_gated) begin
        gated_edges = gated_edges + 1;
        if (watching && clk_ready === 1'b1 && pd === 1'b0 && pd_history == 2'b00) begin
            stray_gated_edges = stray_gated_edges + 1;
            failures = failures + 1;
            $display("  FAIL gated clock edge while running at %0t ps", $time);
        end
    end

    // Force amp_ok low while pd_a is high
    assign #(AmpOkDelay) amp_ok = oscillating & ~pd_a;

    // Stop the oscillator once pd_a has held for a while
    // hold_amp_ok stands for a detector whose hold capacitor keeps its
    // output high through the power-down, so only pd_a pulls amp_ok low.
    always @(posedge pd_a) begin
        #(DecayTime);
        if (pd_a) begin
            clock_on = 1'b0;
            if (!hold_amp_ok)
                oscillating = 1'b0;
        end
    end

    // Record output edges
    always @(posedge amp_ok) edge_amp_rise = edges;
    always @(posedge pd) edge_pd_rise = edges;

    always @(posedge clk_en) begin
        en_rises = en_rises + 1;
        edge_en_rise = edges;
    end

    always @(negedge clk_en) begin
        edge_en_fall = edges;
        time_en_fall = $time;
    end

    always @(posedge clk_ready) begin
        ready_rises = ready_rises + 1;
        edge_ready_rise = edges;
    end

    always @(negedge clk_ready) time_ready_fall = $time;

    always @(posedge pd_a) begin
        pda_rises = pda_rises + 1;
        edge_pda_rise = edges;
        time_pda_rise = $time;
    end

    // Flag unknown outputs
    always @(clk_en or clk_ready or pd_a or clk_div) begin
        if (watching && (^{clk_en, clk_ready, pd_a}) === 1'bx) begin
            failures = failures + 1;
            $display("  FAIL unknown output at %0t ps: clk_en %b clk_ready %b pd_a %b",
                     $time, clk_en, clk_ready, pd_a);
        end
    end

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("  FAIL %s at %0t ps", what, $time);
        end
    endtask

    task automatic check_count(input int actual, input int expected, input string what);
        checks = checks + 1;
        if (actual != expected) begin
            failures = failures + 1;
            $display("  FAIL %s: %0d, expected %0d, at %0t ps", what, actual, expected, $time);
        end
    endtask

    task automatic clear_records();
        en_rises = 0;
        ready_rises = 0;
        pda_rises = 0;
        edge_en_rise = -1;
        edge_en_fall = -1;
        edge_ready_rise = -1;
        edge_pda_rise = -1;
        time_en_fall = 0;
        time_ready_fall = 0;
        time_pda_rise = 0;
    endtask

    // Run for a while and check that the gated flops see no clock edge
    task automatic check_gate_shut(input int periods);
        int start_edges;
        start_edges = gated_edges;
        #(periods * Period);
        check_count(gated_edges - start_edges, 0, "gated clock edges while running");
    endtask

    // Release pd and start the oscillator with runt clocks before amp_ok
    task automatic release_pd();
        pd = 1'b0;
        #1;
        check(pd_a === 1'b0, "pd_a falls with pd");
        #(GrowTime);
        clock_on = 1'b1;
        repeat (5) @(posedge clk_div);
        check(clk_en === 1'b0 && clk_ready === 1'b0, "runt clocks leave the gate shut");
        #(HalfPeriod);
        oscillating = 1'b1;
    endtask

    // Power down and let the oscillator stop
    task automatic settle_down();
        pd = 1'b1;
        #(100 * Period);
        clock_on = 1'b0;
        oscillating = 1'b0;
        hold_amp_ok = 1'b0;
        #(10 * Period);
    endtask

    // Raise pd halfway between clk_div edges
    task automatic raise_pd_mid_cycle();
        @(posedge clk_div);
        #(HalfPeriod);
        pd = 1'b1;
    endtask

    initial begin
        $display("tb_falrin_seq: clk_div period %0d ps", Period);
        clear_records();
        #(10 * Period);
        watching = 1'b1;

        $display("case 1: normal wake");
        check(pd_a === 1'b1, "pd_a follows pd before the first wake");
        clear_records();
        release_pd();
        #(40 * Period);
        check_count(edge_en_rise - edge_amp_rise, WakeEdges, "clk_div edges from amp_ok to clk_en");
        check_count(edge_ready_rise - edge_en_rise, 1, "clk_div edges from clk_en to clk_ready");
        check_count(en_rises, 1, "clk_en rises");
        check(clk_en === 1'b1 && clk_ready === 1'b1 && pd_a === 1'b0, "running outputs");
        first_ready_edges = edge_ready_rise - edge_amp_rise;
        check_gate_shut(40);
        check(clk_en === 1'b1 && clk_ready === 1'b1, "running with the gated clock stopped");

        $display("case 2: power-down while running");
        clear_records();
        hold_amp_ok = 1'b1;
        raise_pd_mid_cycle();
        #(30 * Period);
        check(time_en_fall != 0 && time_en_fall == time_ready_fall, "clk_en and clk_ready fall together");
        check_count(edge_en_fall - edge_pd_rise, PdEdges, "clk_div edges from pd to clk_en fall");
        check_count(edge_pda_rise - edge_en_fall, CloseEdges, "clk_div edges from clk_en fall to pd_a");
        check(time_pda_rise - time_en_fall == CloseEdges * Period, "pd_a exactly 4 periods after clk_en fall");
        check_count(pda_rises, 1, "pd_a rises");
        check(amp_ok === 1'b0 && pd_a === 1'b1, "amp_ok held low and pd_a held high");
        check(clk_en === 1'b0 && clk_ready === 1'b0, "gate shut in power-down");

        $display("case 3: wake after a power-down with amp_ok held");
        clear_records();
        release_pd();
        #(40 * Period);
        check_count(edge_ready_rise - edge_amp_rise, first_ready_edges, "clk_div edges from amp_ok to the second clk_ready");
        check_count(en_rises, 1, "clk_en rises");
        check(clk_en === 1'b1 && clk_ready === 1'b1, "running after the second wake");
        check_gate_shut(20);

        $display("case 4: amp_ok dips during the count");
        settle_down();
        clear_records();
        release_pd();
        repeat (15) @(posedge clk_div);
        #(400);
        oscillating = 1'b0;
        #(400);
        oscillating = 1'b1;
        #(4 * Period);
        check_count(en_rises, 0, "clk_en rises before the count restarts");
        #(40 * Period);
        check_count(edge_en_rise - edge_amp_rise, WakeEdges, "clk_div edges from the second amp_ok to clk_en");
        check_count(en_rises, 1, "clk_en rises");
        check_count(ready_rises, 1, "clk_ready rises");

        $display("case 5: pd during the count");
        settle_down();
        clear_records();
        release_pd();
        repeat (8) @(posedge clk_div);
        #(HalfPeriod);
        pd = 1'b1;
        #1;
        check(pd_a === 1'b0, "pd_a waits for the ordered close");
        #(30 * Period);
        check_count(en_rises, 0, "clk_en rises");
        check_count(edge_pda_rise - edge_pd_rise, PdEdges + CloseEdges, "clk_div edges from pd to pd_a");
        check(pd_a === 1'b1 && amp_ok === 1'b0, "powered down after the count");

        $display("case 6: pd while amp_ok is low");
        clear_records();
        pd = 1'b0;
        #1;
        check(pd_a === 1'b0, "pd_a falls with pd");
        #(5000);
        pd = 1'b1;
        #1;
        check(pd_a === 1'b1, "pd_a rises with pd");
        #(10000);
        pd = 1'b0;
        #1;
        check(pd_a === 1'b0, "pd_a falls with pd");
        pd = 1'b1;
        #1;
        check(pd_a === 1'b1, "pd_a rises with pd");

        $display("case 7: oscillator lost while running");
        settle_down();
        clear_records();
        release_pd();
        #(40 * Period);
        check(clk_ready === 1'b1, "running before the loss");
        @(posedge clk_div);
        #(HalfPeriod);
        clock_on = 1'b0;
        oscillating = 1'b0;
        #(AmpOkDelay + 1);
        check(clk_en === 1'b0 && clk_ready === 1'b0, "gate shuts with amp_ok");
        #(1000);
        pd = 1'b1;
        #1;
        check(pd_a === 1'b1, "pd_a follows pd once amp_ok is low");

        $display("case 8: 10 ns pd pulse while running");
        settle_down();
        release_pd();
        #(40 * Period);
        clear_records();
        raise_pd_mid_cycle();
        #(10000);
        pd = 1'b0;
        #(40 * Period);
        check(time_en_fall != 0 && time_en_fall == time_ready_fall, "clk_en and clk_ready fall together");
        check_count(pda_rises, 0, "pd_a rises");
        check_count(edge_en_rise - edge_pd_rise, RecountEdges, "clk_div edges from pd to the reopened gate");
        check_count(en_rises, 1, "clk_en rises");
        check(clk_en === 1'b1 && clk_ready === 1'b1, "running after the pulse");
        check_gate_shut(20);

        $display("case 9: 3 ns pd pulse while running");
        clear_records();
        raise_pd_mid_cycle();
        #(3000);
        pd = 1'b0;
        #(40 * Period);
        check(time_en_fall != 0 && time_en_fall == time_ready_fall, "clk_en and clk_ready fall together");
        check_count(pda_rises, 0, "pd_a rises");
        check_count(edge_en_rise - edge_pd_rise, ShortRecountEdges, "clk_div edges from pd to the reopened gate");
        check(clk_en === 1'b1 && clk_ready === 1'b1, "running after the pulse");
        check_gate_shut(20);

        $display("case 10: 10 ns pd pulse during the count");
        settle_down();
        clear_records();
        release_pd();
        repeat (6) @(posedge clk_div);
        #(HalfPeriod);
        pd = 1'b1;
        #(10000);
        pd = 1'b0;
        #(40 * Period);
        check_count(pda_rises, 0, "pd_a rises");
        check_count(edge_en_rise - edge_pd_rise, RecountEdges, "clk_div edges from pd to the gate opening");
        check_count(en_rises, 1, "clk_en rises");
        check(clk_en === 1'b1 && clk_ready === 1'b1, "running after the pulse");

        $display("case 11: 10 ns pd pulse while amp_ok is low");
        settle_down();
        clear_records();
        pd = 1'b0;
        #(2000);
        pd = 1'b1;
        #1;
        check(pd_a === 1'b1, "pd_a rises with pd");
        #(9999);
        pd = 1'b0;
        #1;
        check(pd_a === 1'b0, "pd_a falls with pd");
        check_count(pda_rises, 1, "pd_a rises");

        $display("case 12: pd just before a clk_div edge while running");
        settle_down();
        release_pd();
        #(40 * Period);
        clear_records();
        hold_amp_ok = 1'b1;
        @(posedge clk_div);
        #(Period - 20);
        pd = 1'b1;
        #(30 * Period);
        check(time_en_fall != 0 && time_en_fall == time_ready_fall, "clk_en and clk_ready fall together");
        check_count(edge_en_fall - edge_pd_rise, PdEdges, "clk_div edges from pd to clk_en fall");
        check_count(edge_pda_rise - edge_en_fall, CloseEdges, "clk_div edges from clk_en fall to pd_a");
        check(pd_a === 1'b1, "powered down");

        $display("case 13: amp_ok dips while running with clk_div on");
        settle_down();
        release_pd();
        #(40 * Period);
        clear_records();
        @(posedge clk_div);
        #(HalfPeriod / 2);
        oscillating = 1'b0;
        #(AmpOkDelay + 1);
        check(clk_en === 1'b0 && clk_ready === 1'b0, "gate shuts with amp_ok between clk_div edges");
        #(3 * Period);
        oscillating = 1'b1;
        #(40 * Period);
        check_count(edge_en_rise - edge_amp_rise, WakeEdges, "clk_div edges from the returned amp_ok to clk_en");
        check_count(en_rises, 1, "clk_en rises");
        check(clk_en === 1'b1 && clk_ready === 1'b1, "running after the dip");
        check_gate_shut(20);

        $display("tb_falrin_seq: %0d gated clock edges, %0d while running", gated_edges, stray_gated_edges);
        $display("tb_falrin_seq: %0d checks done", checks);
        $finish;
    end

    // Stop a stuck run
    initial begin
        #(10_000_000);
        failures = failures + 1;
        $display("  FAIL testbench timed out");
        $finish;
    end

    final $display("failures = %0d", failures);

endmodule
