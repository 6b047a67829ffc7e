// Falrin wake-up sequencer
`timescale 1ps/1ps

module falrin_seq (
    input  logic clk_div,
    input  logic amp_ok,
    input  logic pd,
    output logic clk_en,
    output logic clk_ready,
    output logic pd_a
);

    localparam int unsigned WakeCycles = 16;
    localparam int unsigned CloseCycles = 4;

    typedef enum logic [1:0] {
        COUNTING,
        RUNNING,
        CLOSING,
        CLOSED
    } state_t;

    logic       amp_clear_n;
    logic       gate_request;
    logic       gate_open;
    logic       clk_gated;
    logic [1:0] amp_sync;
    logic       run;
    logic [1:0] pd_sync;
    logic       pd_seen;
    state_t     state;
    logic [3:0] count;
    logic       down_done;

`ifdef FALRIN_COSIM
    // d_cosim sets the inputs before any process waits on them, so an amp_ok
    // that is low from time zero gives no edge and the registers stay unknown.
    // Hold the clear net unknown for the first 1 ps to give it that edge.
    logic primed = 1'b0;
    initial #1 primed = 1'b1;
    assign amp_clear_n = primed ? amp_ok : 1'bx;
`else
    assign amp_clear_n = amp_ok;
`endif

    // Stop the sequencer clock while running
    // Only the pd synchroniser stays on clk_div. A pd that it has seen opens the
    // gate in the low phase after that edge, so the state machine takes pd on
    // the same clk_div edge as with a free-running clock.
    assign gate_request = ~clk_ready | pd_seen;

    // Latch the request while clk_div is low
    // The latch holds through the high phase, so the AND below cannot glitch.
    always_latch
        if (!clk_div)
            gate_open <= gate_request;

    assign clk_gated = clk_div & gate_open;

    // Synchronise amp_ok as the reset release
    always_ff @(posedge clk_gated or negedge amp_clear_n) begin
        if (!amp_clear_n)
            amp_sync <= 2'b00;
        else
            amp_sync <= {amp_sync[0], 1'b1};
    end

    assign run = amp_sync[1];

    // Synchronise pd
    always_ff @(posedge clk_div or negedge run) begin
        if (!run)
            pd_sync <= 2'b00;
        else
            pd_sync <= {pd_sync[0], pd};
    end

    assign pd_seen = pd_sync[1];

    // Count, open and close
    always_ff @(posedge clk_gated or negedge run) begin
        if (!run) begin
            state     <= COUNTING;
            count     <= '0;
            clk_en    <= 1'b0;
            clk_ready <= 1'b0;
            down_done <= 1'b0;
        end else begin
            case (state)
                COUNTING:
                    if (pd_seen) begin
                        state <= CLOSING;
                        count <= '0;
                    end else if (count == 4'(WakeCycles - 1)) begin
                        state  <= RUNNING;
                        clk_en <= 1'b1;
                    end else begin
                        count <= count + 4'd1;
                    end

                RUNNING:
                    if (pd_seen) begin
                        state     <= CLOSING;
                        count     <= '0;
                        clk_en    <= 1'b0;
                        clk_ready <= 1'b0;
                    end else begin
                        clk_ready <= 1'b1;
                    end

                // A pd pulse that ends before the close completes starts a
                // fresh count, because the oscillator is still running and
                // nothing else would reopen the gate.
                CLOSING:
                    if (!pd_seen) begin
                        state <= COUNTING;
                        count <= '0;
                    end else if (count == 4'(CloseCycles - 1)) begin
                        state     <= CLOSED;
                        down_done <= 1'b1;
                    end else begin
                        count <= count + 4'd1;
                    end

                CLOSED:
                    if (!pd_seen) begin
                        state     <= COUNTING;
                        count     <= '0;
                        down_done <= 1'b0;
                    end

                default:
                    state <= COUNTING;
            endcase
        end
    end

    // Power down the analog side
    // Keep this as pd AND one OR term. Once pd_a is high the analog side
    // holds amp_ok low, which clears down_done while ~amp_ok holds pd_a.
    assign pd_a = pd & (~amp_ok | down_done);

endmodule
