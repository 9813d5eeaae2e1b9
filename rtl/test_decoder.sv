// Test channel decoder, VDRV logic
//
// The decoder turns TEN and TSEL into the four one-hot mux channels and the
// detector enable, and TEN low holds every output low whatever TSEL holds.
// A channel is on only while TSEL and a copy of it three delay cells later both
// name it, so when TSEL moves the old channel drops within a gate and the new
// one rises about 1 ns later, which breaks the old mux switch before the new
// one makes. The decode has no feedback and no clock, so its state follows the
// inputs from power-up.

module test_decoder (
    input  logic TEN,
    input  logic TSEL0,
    input  logic TSEL1,
    output logic CH0,
    output logic CH1,
    output logic CH2,
    output logic CH3,
    output logic DETEN
);

    logic [1:0] select;
    logic [1:0] select_a;
    logic [1:0] select_b;
    logic [1:0] select_late;
    logic [3:0] channel;

    assign select = {TSEL1, TSEL0};

    // delayed select
    // The delay cells are kit cells named here, not inferred, and the flow marks
    // them dont_touch, because its repair steps take them for buffers and would
    // remove them.
    sg13g2_dlygate4sd3_1 delay0_a (.A(select[0]),   .X(select_a[0]));
    sg13g2_dlygate4sd3_1 delay0_b (.A(select_a[0]), .X(select_b[0]));
    sg13g2_dlygate4sd3_1 delay0_c (.A(select_b[0]), .X(select_late[0]));
    sg13g2_dlygate4sd3_1 delay1_a (.A(select[1]),   .X(select_a[1]));
    sg13g2_dlygate4sd3_1 delay1_b (.A(select_a[1]), .X(select_b[1]));
    sg13g2_dlygate4sd3_1 delay1_c (.A(select_b[1]), .X(select_late[1]));

    // channels
    always_comb begin
        for (int index = 0; index < 4; index++) begin
            channel[index] = TEN && (select == 2'(index)) && (select_late == 2'(index));
        end
    end

    assign {CH3, CH2, CH1, CH0} = channel;

    // A kit buffer keeps DETEN a net of its own, where the flow would join it to TEN.
    sg13g2_buf_1 detector_enable (.A(TEN), .X(DETEN));

endmodule
