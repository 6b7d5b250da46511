// Power-down sequencer for the linestore periphery, on the always-on supply.
// The state walks one step per clock edge toward the level that sleep asks for, and a change
// of sleep halfway through entry or wake-up turns the walk around from the current step.
// Each output is a flop bit of the state code and cannot glitch, and the sequencer's own clock
// stops in the power-down state. Reset takes effect at once and is released through two flops
// on that clock, so rst_n may rise at any time.

module sequencer #(
    // Wake-up cycles with the small header alone, then with both headers before release
    parameter int SMALL_HEADER_CYCLES = 1,
    parameter int LARGE_HEADER_CYCLES = 1
) (
    input  logic clk,
    input  logic sleep,
    input  logic rst_n,
    output logic ready,
    output logic iso,
    output logic clamp,
    output logic hold_n,
    output logic periph_rst,
    output logic pclk,
    output logic hdr_small_n,
    output logic hdr_large_n
);

    // State code bits: {hdr_small_n, hdr_large_n, isolate, ready}
    typedef enum logic [3:0] {
        ACTIVE    = 4'b0001,
        QUIESCE   = 4'b0000,
        ISOLATE   = 4'b0010,
        LARGE_OFF = 4'b0110,
        DOWN      = 4'b1110
    } step_t;

    step_t      step, step_next;
    logic       own_clock, own_clock_enable;
    logic       dwell_done;
    logic [1:0] reset_sync;
    logic       step_rst_n;

    // Own clock gate
    // Only DOWN has the small header off, so its code bit alone marks the stopped state.
    // The enable reopens as soon as sleep falls, and is high in reset when sleep is low.
    assign own_clock_enable = !(step[3] && sleep);

    sky130_fd_sc_hd__dlclkp_1 own_clock_gate (
        .CLK (clk),
        .GATE(own_clock_enable),
        .GCLK(own_clock)
    );

    // Periphery clock gate
    // The gate latches ready while clk is low, so the edge on which ready falls still passes.
    sky130_fd_sc_hd__dlclkp_4 periph_clock_gate (
        .CLK (clk),
        .GATE(step[0]),
        .GCLK(pclk)
    );

    // Step walk
    always_comb begin
        step_next = step;
        if (sleep) begin
            unique case (step)
                ACTIVE:    step_next = QUIESCE;
                QUIESCE:   step_next = ISOLATE;
                ISOLATE:   step_next = LARGE_OFF;
                default:   step_next = DOWN;
            endcase
        end else begin
            // Release and ready share one edge, so wake-up never passes QUIESCE.
            unique case (step)
                DOWN:      step_next = LARGE_OFF;
                LARGE_OFF: if (dwell_done) step_next = ISOLATE;
                ISOLATE:   if (dwell_done) step_next = ACTIVE;
                default:   step_next = ACTIVE;
            endcase
        end
    end

    // Reset synchroniser
    // It runs on the own clock, so it holds still in power-down. That clock is open in reset
    // while sleep is low, and with sleep high the sequencer is already where reset puts it.
    always_ff @(posedge own_clock or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign step_rst_n = reset_sync[1];

    // State
    always_ff @(posedge own_clock or negedge step_rst_n) begin
        if (!step_rst_n) step <= DOWN;
        else             step <= step_next;
    end

    // Wake-up dwell
    if (SMALL_HEADER_CYCLES > 1 || LARGE_HEADER_CYCLES > 1) begin : dwell_counter
        localparam int LONGEST = (SMALL_HEADER_CYCLES > LARGE_HEADER_CYCLES) ?
                                 SMALL_HEADER_CYCLES : LARGE_HEADER_CYCLES;
        localparam int BITS = $clog2(LONGEST);

        logic [BITS-1:0] count;

        assign dwell_done = (step == LARGE_OFF) ? (count == BITS'(SMALL_HEADER_CYCLES - 1))
                                                : (count == BITS'(LARGE_HEADER_CYCLES - 1));

        always_ff @(posedge own_clock or negedge step_rst_n) begin
            if (!step_rst_n)            count <= '0;
            else if (step_next != step) count <= '0;
            else if (!dwell_done)       count <= count + 1'b1;
        end
    end else begin : no_dwell_counter
        assign dwell_done = 1'b1;
    end

    // Output drivers
    // The large header's 1.5 pF gate is driven by buf_1 on purpose: a buf_16 edge drew 5.7 mA from vdd
    // through the gate's overlap capacitance, past the 2 mA in-rush bound.
    sky130_fd_sc_hd__buf_2  ready_driver      (.A(step[0]), .X(ready));
    sky130_fd_sc_hd__buf_4  iso_driver        (.A(step[1]), .X(iso));
    sky130_fd_sc_hd__buf_2  clamp_driver      (.A(step[1]), .X(clamp));
    sky130_fd_sc_hd__buf_2  periph_rst_driver (.A(step[1]), .X(periph_rst));
    sky130_fd_sc_hd__inv_2  hold_driver       (.A(step[1]), .Y(hold_n));
    sky130_fd_sc_hd__buf_4  small_driver      (.A(step[3]), .X(hdr_small_n));
    sky130_fd_sc_hd__buf_1  large_driver      (.A(step[2]), .X(hdr_large_n));

endmodule
