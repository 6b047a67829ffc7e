// Falrin sequencer reset test
`timescale 1ps/1ps

module tb_falrin_seq_reset;

    localparam time Period = 1860;

    logic clk_div = 1'bx;
    logic clock_on = 1'b0;
    logic amp_ok = 1'bx;
    logic pd = 1'bx;
    wire  clk_en;
    wire  clk_ready;
    wire  pd_a;

    int unknown_outputs = 0;
    int samples = 0;

    falrin_seq dut (
        .clk_div  (clk_div),
        .amp_ok   (amp_ok),
        .pd       (pd),
        .clk_en   (clk_en),
        .clk_ready(clk_ready),
        .pd_a     (pd_a)
    );

    always begin
        #(Period / 2);
        if (clock_on)
            clk_div = (clk_div === 1'b1) ? 1'b0 : 1'b1;
    end

    // Count output bits that are X or Z
    task automatic sample(input string when);
        logic [2:0] outputs;
        int unknown;
        outputs = {clk_en, clk_ready, pd_a};
        unknown = 0;
        for (int i = 0; i < 3; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown = unknown + 1;
        samples = samples + 1;
        unknown_outputs = unknown_outputs + unknown;
        if (unknown != 0)
            $display("  unknown at %0t ps, %s: clk_en %b clk_ready %b pd_a %b",
                     $time, when, clk_en, clk_ready, pd_a);
    endtask

    // Reset from an unknown start with pd at a given level
    task automatic reset_from_unknown(input logic pd_level, input bit clock_running);
        amp_ok = 1'bx;
        pd = 1'bx;
        clock_on = 1'b0;
        clk_div = 1'bx;
        #(20 * Period);

        amp_ok = 1'b0;
        #(Period);
        pd = pd_level;
        #(Period);
        sample($sformatf("amp_ok low, pd %b, no clock", pd_level));

        clock_on = clock_running;
        #(10 * Period);
        sample($sformatf("amp_ok low, pd %b, clock %0d", pd_level, clock_running));

        pd = ~pd_level;
        #(Period);
        sample($sformatf("amp_ok low, pd %b", ~pd_level));

        pd = pd_level;
        #(Period);
        sample($sformatf("amp_ok low, pd %b", pd_level));
    endtask

    // Wake and power down after a reset
    task automatic wake_after_reset();
        pd = 1'b0;
        clock_on = 1'b1;
        #(3 * Period + Period / 3);
        amp_ok = 1'b1;
        repeat (30) begin
            @(posedge clk_div);
            #(Period / 4);
            sample("counting and running");
        end
        pd = 1'b1;
        repeat (10) begin
            @(posedge clk_div);
            #(Period / 4);
            sample("closing");
        end
    endtask

    initial begin
        $display("tb_falrin_seq_reset: reset with pd high, clock stopped");
        reset_from_unknown(1'b1, 1'b0);
        wake_after_reset();

        $display("tb_falrin_seq_reset: reset with pd low, clock stopped");
        reset_from_unknown(1'b0, 1'b0);
        wake_after_reset();

        $display("tb_falrin_seq_reset: reset with pd high, clock running");
        reset_from_unknown(1'b1, 1'b1);
        wake_after_reset();

        $display("tb_falrin_seq_reset: reset with pd low, clock running");
        reset_from_unknown(1'b0, 1'b1);
        wake_after_reset();

        $display("tb_falrin_seq_reset: %0d samples of three outputs", samples);
        $finish;
    end

    // Stop a stuck run
    initial begin
        #(5_000_000);
        unknown_outputs = unknown_outputs + 1;
        $display("  testbench timed out");
        $finish;
    end

    final $display("unknown_outputs = %0d", unknown_outputs);

endmodule
