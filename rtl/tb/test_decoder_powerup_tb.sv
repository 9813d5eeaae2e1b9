// Power-up testbench of test_decoder: TEN low from time zero, TSEL unknown
`timescale 1ns/10ps

module test_decoder_powerup_tb;

    localparam real HOLD_NS = 5.0;
    localparam real SAMPLE_NS = 0.1;

    logic TEN = 1'b0;
    logic TSEL0;
    logic TSEL1;
    wire CH0, CH1, CH2, CH3, DETEN;

    test_decoder dut (.*);

    wire [4:0] outputs = {DETEN, CH3, CH2, CH1, CH0};

    int unknown_outputs = 0;
    bit watching = 0;

    // Every output sample counts while watching, so an x that lasts is
    // counted once for each sample it covers.
    always #(SAMPLE_NS) begin
        if (watching) begin
            for (int bit_index = 0; bit_index < 5; bit_index++) begin
                if ($isunknown(outputs[bit_index])) unknown_outputs++;
            end
        end
    end

    // an x between samples
    always @(outputs) begin
        if (watching && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("unknown output %b at %0.2f ns", outputs, $realtime);
        end
    end

    logic selects [4] = '{1'b0, 1'b1, 1'bx, 1'bz};

    initial begin
        string sdf_file;
        if (!$value$plusargs("sdf=%s", sdf_file)) begin
            $display("error: no +sdf= file with the delay cells' timing");
            $fatal(1);
        end
        $sdf_annotate(sdf_file, dut);

        // The inputs settle within one time step of zero, so the watch starts
        // one step later.
        TSEL0 = 1'bx;
        TSEL1 = 1'bx;
        #0.01 watching = 1;
        #(HOLD_NS);

        // every select the tester may leave floating or half driven, TEN low
        foreach (selects[first]) begin
            foreach (selects[second]) begin
                TSEL0 = selects[first];
                TSEL1 = selects[second];
                #(HOLD_NS);
            end
        end

        watching = 0;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
