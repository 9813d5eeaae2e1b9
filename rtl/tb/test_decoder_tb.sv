// Self-checking testbench of test_decoder against a reference model
`timescale 1ns/1ps

module test_decoder_tb;

    localparam real SETTLE_NS = 5.0;
    localparam real PROMPT_NS = 0.2;
    localparam real GAP_NS = 0.5;
    localparam int REPORT_LIMIT = 20;

    logic TEN;
    logic TSEL0;
    logic TSEL1;
    wire CH0, CH1, CH2, CH3, DETEN;

    test_decoder dut (.*);

    wire [3:0] channels = {CH3, CH2, CH1, CH0};
    wire [4:0] outputs = {DETEN, CH3, CH2, CH1, CH0};

    int mismatches = 0;
    real smallest_gap = 1.0e3;
    int reported = 0;

    // reference model, {DETEN, CH3, CH2, CH1, CH0}
    function automatic logic [4:0] reference(input logic [2:0] state);
        logic ten;
        logic [1:0] select;
        {ten, select} = state;
        if (ten === 1'b0) return 5'b00000;
        if ($isunknown(state)) return 5'bxxxxx;
        return {1'b1, 4'b0001 << select};
    endfunction

    task automatic fail(input string what);
        mismatches++;
        if (reported < REPORT_LIMIT) begin
            $display("mismatch at %0.2f ns: %s", $realtime, what);
            reported++;
        end
    endtask

    // edge log of the current step
    real first_change;
    bit armed = 0;
    real rise_time [4];
    real fall_time [4];
    real deten_fall;
    int entries [5][3];
    logic [4:0] previous;

    always @(TEN or TSEL0 or TSEL1) begin
        if (armed) begin
            first_change = $realtime;
            armed = 0;
        end
    end

    // Two channels high at once is a make before break, whenever it happens.
    always @(channels) begin
        if ($countones(channels) > 1) fail($sformatf("channels %b high together", channels));
    end

    // Moves between known values are logged as they happen, so that the
    // zero-width x of a gate netlist whose inputs move in one time step is no
    // move. An x that lasts is caught by the sampler below.
    always @(outputs) begin
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (!$isunknown(outputs[bit_index]) && outputs[bit_index] !== previous[bit_index]) begin
                entries[bit_index][outputs[bit_index]]++;
                if (bit_index < 4 && outputs[bit_index] === 1'b1) rise_time[bit_index] = $realtime;
                if (bit_index < 4 && outputs[bit_index] === 1'b0) fall_time[bit_index] = $realtime;
                if (bit_index == 4 && outputs[bit_index] === 1'b0) deten_fall = $realtime;
                previous[bit_index] = outputs[bit_index];
            end
        end
    end

    // Every input and cell event falls on the 10 ps grid of the cells' time
    // precision, and the samples fall 5 ps off it.
    initial begin
        #0.005;
        forever begin
            for (int bit_index = 0; bit_index < 5; bit_index++) begin
                if ($isunknown(outputs[bit_index])) entries[bit_index][2]++;
            end
            #0.1;
        end
    end

    // The tester moves TSEL1 skew ns after TSEL0, or before it when skew is
    // negative, and moves TEN with both.
    task automatic apply(input logic [2:0] state, input real skew);
        if (skew > 0) begin
            TSEL0 = state[0];
            #(skew) TSEL1 = state[1];
        end else if (skew < 0) begin
            TSEL1 = state[1];
            #(-skew) TSEL0 = state[0];
        end else begin
            {TEN, TSEL1, TSEL0} = state;
        end
    endtask

    task automatic step(input logic [2:0] from, input logic [2:0] to, input real skew);
        logic [4:0] start;
        logic [4:0] expected;
        string name;

        apply(from, 0.0);
        #(SETTLE_NS);
        start = outputs;
        expected = reference(to);
        name = $sformatf("TEN,TSEL %b to %b, skew %0.1f ns", from, to, skew);
        if (start !== reference(from)) fail($sformatf("%s: outputs %b before the step, %b expected", name, start, reference(from)));

        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            for (int value = 0; value < 3; value++) entries[bit_index][value] = 0;
            if (bit_index < 4) begin
                rise_time[bit_index] = -1.0;
                fall_time[bit_index] = -1.0;
            end
        end
        deten_fall = -1.0;
        previous = outputs;
        first_change = -1.0;
        armed = (from !== to);
        apply(to, skew);
        #(SETTLE_NS);
        armed = 0;

        // settled outputs
        if (outputs !== expected) fail($sformatf("%s: outputs %b, %b expected", name, outputs, expected));

        // each output moves once, straight to its new value, or not at all;
        // only a channel whose delayed select was unknown may pass through x
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            int moves;
            moves = entries[bit_index][0] + entries[bit_index][1] + entries[bit_index][2];
            if (start[bit_index] === expected[bit_index]) begin
                if (moves != 0) fail($sformatf("%s: output %0d glitched", name, bit_index));
            end else if (!$isunknown(expected[bit_index])) begin
                if (entries[bit_index][expected[bit_index]] != 1 || entries[bit_index][!expected[bit_index]] != 0)
                    fail($sformatf("%s: output %0d moved more than once", name, bit_index));
                if (entries[bit_index][2] != 0 && !$isunknown(from[1:0]))
                    fail($sformatf("%s: output %0d passed through x", name, bit_index));
            end
        end

        // break before make
        if (from[2] === 1'b1 && to[2] === 1'b1 && !$isunknown({from, to}) && from[1:0] != to[1:0]) begin
            int old_channel;
            int new_channel;
            old_channel = from[1:0];
            new_channel = to[1:0];
            if (fall_time[old_channel] < 0 || fall_time[old_channel] - first_change > PROMPT_NS)
                fail($sformatf("%s: channel %0d dropped late", name, old_channel));
            if (rise_time[new_channel] - fall_time[old_channel] < smallest_gap)
                smallest_gap = rise_time[new_channel] - fall_time[old_channel];
            if (rise_time[new_channel] - fall_time[old_channel] < GAP_NS)
                fail($sformatf("%s: channel %0d rose %0.2f ns after channel %0d dropped", name,
                               new_channel, rise_time[new_channel] - fall_time[old_channel], old_channel));
        end

        // TEN low holds everything at once
        if (from[2] === 1'b1 && to[2] === 1'b0) begin
            if (fall_time[from[1:0]] < 0 || fall_time[from[1:0]] - first_change > PROMPT_NS)
                fail($sformatf("%s: channel %0d dropped late", name, from[1:0]));
            if (deten_fall < 0 || deten_fall - first_change > PROMPT_NS)
                fail($sformatf("%s: DETEN dropped late", name));
        end
    endtask

    // every TEN and TSEL state, TSEL unknown only with TEN low
    logic [2:0] states [$];
    real skews [3] = '{0.0, 0.3, -0.3};
    int steps = 0;

    initial begin
        string sdf_file;
        if (!$value$plusargs("sdf=%s", sdf_file)) begin
            $display("error: no +sdf= file with the delay cells' timing");
            $fatal(1);
        end
        $sdf_annotate(sdf_file, dut);

        for (int state = 0; state < 8; state++) states.push_back(3'(state));
        states.push_back(3'b0x0);
        states.push_back(3'b0x1);
        states.push_back(3'b00x);
        states.push_back(3'b01x);
        states.push_back(3'b0xx);

        TEN = 1'b0;
        TSEL0 = 1'bx;
        TSEL1 = 1'bx;
        #(SETTLE_NS);

        // A skew between the select bits is applied only where TEN stays, since
        // TEN moving with a skewed select passes through a real third state.
        foreach (states[from_index]) begin
            foreach (states[to_index]) begin
                logic [2:0] from;
                logic [2:0] to;
                from = states[from_index];
                to = states[to_index];
                foreach (skews[skew]) begin
                    if (skews[skew] == 0.0 || from[2] === to[2]) begin
                        step(from, to, skews[skew]);
                        steps++;
                    end
                end
            end
        end

        $display("steps %0d, smallest break before make %0.2f ns", steps, smallest_gap);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
