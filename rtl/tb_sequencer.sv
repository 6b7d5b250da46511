// Self-checking testbench for the power-down sequencer, run in Icarus on the kit's functional cell models
`timescale 1ns / 1ps

module tb_sequencer;

    localparam real PERIOD = 20.0;

    logic clk = 1'b0;
    logic sleep = 1'b0;
    logic rst_n = 1'b0;

    int failures = 0;
    int reset_unknown = 0;
    int edges = 0;

    always #(PERIOD / 2) clk = !clk;

    // Reference model
    // A level counts the entry steps taken (0 active, 4 powered down). Entry walks up one level
    // per edge, wake-up walks down and skips level 1, since ready and isolation change together.
    class walk_model;
        int level;
        int count;
        int small_cycles;
        int large_cycles;

        function new(int small_cycles, int large_cycles);
            this.small_cycles = small_cycles;
            this.large_cycles = large_cycles;
            reset();
        endfunction

        function void reset();
            level = 4;
            count = 0;
        endfunction

        function bit dwell_done();
            return count == ((level == 3) ? small_cycles - 1 : large_cycles - 1);
        endfunction

        function void step(bit sleep);
            int next = level;
            if (sleep)
                next = (level < 4) ? level + 1 : 4;
            else if (level == 4)
                next = 3;
            else if (level == 3)
                next = dwell_done() ? 2 : 3;
            else if (level == 2)
                next = dwell_done() ? 0 : 2;
            else
                next = 0;

            if (next != level)    count = 0;
            else if (!dwell_done()) count++;
            level = next;
        endfunction

        // {ready, iso, hdr_large_n, hdr_small_n}
        function logic [3:0] outputs();
            case (level)
                0:       return 4'b1000;
                1:       return 4'b0000;
                2:       return 4'b0100;
                3:       return 4'b0110;
                default: return 4'b0111;
            endcase
        endfunction
    endclass

    // Devices under test
    typedef struct packed {
        logic ready, iso, clamp, hold_n, periph_rst, pclk, hdr_small_n, hdr_large_n;
    } pins_t;

    pins_t base;

    sequencer dut (
        .clk, .sleep, .rst_n,
        .ready(base.ready), .iso(base.iso), .clamp(base.clamp), .hold_n(base.hold_n),
        .periph_rst(base.periph_rst), .pclk(base.pclk),
        .hdr_small_n(base.hdr_small_n), .hdr_large_n(base.hdr_large_n)
    );

    walk_model base_model = new(1, 1);

`ifndef GATE_LEVEL
    // Longer dwells exercise the wake-up counter, which the default build leaves out.
    pins_t slow;

    sequencer #(.SMALL_HEADER_CYCLES(3), .LARGE_HEADER_CYCLES(2)) slow_dut (
        .clk, .sleep, .rst_n,
        .ready(slow.ready), .iso(slow.iso), .clamp(slow.clamp), .hold_n(slow.hold_n),
        .periph_rst(slow.periph_rst), .pclk(slow.pclk),
        .hdr_small_n(slow.hdr_small_n), .hdr_large_n(slow.hdr_large_n)
    );

    walk_model slow_model = new(3, 2);
`endif

    // Checks
    task automatic fail(string what);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    function automatic logic [3:0] pick(pins_t pins);
        return {pins.ready, pins.iso, pins.hdr_large_n, pins.hdr_small_n};
    endfunction

    task automatic check_pins(string name, pins_t pins, walk_model model);
        logic [3:0] want = model.outputs();
        if (pick(pins) !== want)
            fail($sformatf("%s level %0d: {ready,iso,hdr_large_n,hdr_small_n} = %b, want %b",
                           name, model.level, pick(pins), want));
        if (pins.clamp !== want[2] || pins.periph_rst !== want[2] || pins.hold_n !== !want[2])
            fail($sformatf("%s level %0d: clamp %b periph_rst %b hold_n %b disagree with iso %b",
                           name, model.level, pins.clamp, pins.periph_rst, pins.hold_n, want[2]));
        if (pins.pclk !== 1'b0)
            fail($sformatf("%s: pclk %b while clk is low", name, pins.pclk));
    endtask

    task automatic count_unknown(string when, pins_t pins);
        for (int bit_index = 0; bit_index < $bits(pins); bit_index++)
            if ($isunknown(pins[bit_index])) begin
                reset_unknown++;
                $display("FAIL %0.1f ns: output bit %0d unknown %s", $realtime, bit_index, when);
            end
    endtask

    // Clock edge bookkeeping
    // Before the edge we note what the gates must do with it, then check them just after.
    logic [3:0] outputs_before;
    bit base_ready_before, base_own_gated;
`ifndef GATE_LEVEL
    bit slow_ready_before, slow_own_gated;
`endif

    always @(posedge clk) begin
        if (rst_n) begin
            outputs_before    = base_model.outputs();
            base_ready_before = outputs_before[3];
            base_own_gated    = base_model.level == 4 && sleep;
            base_model.step(sleep);
`ifndef GATE_LEVEL
            outputs_before    = slow_model.outputs();
            slow_ready_before = outputs_before[3];
            slow_own_gated    = slow_model.level == 4 && sleep;
            slow_model.step(sleep);
`endif
            edges++;
            #3;
            if (base.pclk !== base_ready_before)
                fail($sformatf("base: pclk %b on an edge with ready %b before it",
                               base.pclk, base_ready_before));
            if (dut.own_clock !== !base_own_gated)
                fail($sformatf("base: own clock %b, gated %b", dut.own_clock, base_own_gated));
`ifndef GATE_LEVEL
            if (slow.pclk !== slow_ready_before)
                fail($sformatf("slow: pclk %b on an edge with ready %b before it",
                               slow.pclk, slow_ready_before));
            if (slow_dut.own_clock !== !slow_own_gated)
                fail($sformatf("slow: own clock %b, gated %b", slow_dut.own_clock, slow_own_gated));
`endif
        end
    end

    always @(negedge clk) begin
        #3;
        if (rst_n) begin
            check_pins("base", base, base_model);
`ifndef GATE_LEVEL
            check_pins("slow", slow, slow_model);
`endif
        end
    end

    // Stimulus helpers
    // Inputs change 1 ns after the rising edge, as from a flop of the pipeline.
    task automatic cycles(int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic set_sleep(bit value);
        sleep = value;
    endtask

    // Table check on the default build
    // Each row is {ready, iso, hdr_large_n, hdr_small_n} after that edge.
    task automatic expect_edge(string what, logic [3:0] want);
        @(posedge clk);
        #(PERIOD / 4);
        if (pick(base) !== want)
            fail($sformatf("table, %s: %b, want %b", what, pick(base), want));
        #(PERIOD * 3 / 4 - PERIOD / 4);
    endtask

    task automatic table_entry();
        set_sleep(1);
        expect_edge("entry edge 1, ready low", 4'b0000);
        expect_edge("entry edge 2, isolate", 4'b0100);
        expect_edge("entry edge 3, large header off", 4'b0110);
        expect_edge("entry edge 4, small header off", 4'b0111);
        expect_edge("entry, stays down", 4'b0111);
    endtask

    task automatic table_wake();
        set_sleep(0);
        expect_edge("wake edge 1, small header on", 4'b0110);
        expect_edge("wake edge 2, large header on", 4'b0100);
        expect_edge("wake edge 3, release", 4'b1000);
        expect_edge("wake edge 4, active", 4'b1000);
    endtask

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("tb_sequencer.vcd");
            $dumpvars(0, tb_sequencer);
        end

        // Reset with sleep low, outputs must be known and powered down
        #(PERIOD * 2.3);
        count_unknown("in reset", base);
        if (pick(base) !== 4'b0111)
            fail($sformatf("reset state %b, want 0111", pick(base)));
        @(posedge clk);
        #1 rst_n = 1'b1;
        count_unknown("after reset release", base);
`ifndef GATE_LEVEL
        count_unknown("in the slow build after reset", slow);
`endif

        // Power-on wake-up and the table
        expect_edge("power-on edge 1, small header on", 4'b0110);
        expect_edge("power-on edge 2, large header on", 4'b0100);
        expect_edge("power-on edge 3, release", 4'b1000);
        #1 cycles(3);
        table_entry();
        #1 cycles(5);
        table_wake();
        #1 cycles(2);

        // Sleep falling during entry turns back from each step
        for (int turn = 1; turn <= 3; turn++) begin
            set_sleep(1);
            cycles(turn);
            set_sleep(0);
            cycles(6);
        end

        // Sleep rising during wake-up turns back from each step
        set_sleep(1);
        cycles(6);
        for (int turn = 1; turn <= 3; turn++) begin
            set_sleep(0);
            cycles(turn);
            set_sleep(1);
            cycles(6);
        end

        // One-edge pulses of sleep in both directions
        set_sleep(0);
        cycles(6);
        set_sleep(1);
        cycles(1);
        set_sleep(0);
        cycles(1);
        set_sleep(1);
        cycles(2);
        set_sleep(0);
        cycles(1);
        set_sleep(1);
        cycles(8);

        // Random walk
        for (int hop = 0; hop < 400; hop++) begin
            set_sleep($urandom_range(0, 1));
            cycles($urandom_range(1, 7));
        end

        // Asynchronous reset in the middle of a cycle, then a restart with sleep low
        set_sleep(0);
        cycles(8);
        #7 rst_n = 1'b0;
        base_model.reset();
`ifndef GATE_LEVEL
        slow_model.reset();
`endif
        #3;
        count_unknown("after a reset in operation", base);
        if (pick(base) !== 4'b0111)
            fail($sformatf("reset in operation left %b, want 0111", pick(base)));
        @(posedge clk);
        #1 rst_n = 1'b1;
        cycles(10);

        $display("edges = %0d", edges);
        $display("bench_failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown);
        if (failures != 0 || reset_unknown != 0)
            $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule
