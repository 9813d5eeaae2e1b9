module test_decoder (CH0,
    CH1,
    CH2,
    CH3,
    DETEN,
    TEN,
    TSEL0,
    TSEL1);
 output CH0;
 output CH1;
 output CH2;
 output CH3;
 output DETEN;
 input TEN;
 input TSEL0;
 input TSEL1;
 wire \select_late[0] ;
 wire _1_;

 sg13g2_nand2_1 _5_ (.Y(_1_),
    .B(\select_late[0] ),
    .A(TSEL0));
 sg13g2_nor2_1 _9_ (.B(_1_),
    .A(TEN),
    .Y(CH3));
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_dlygate4sd3_1 delay0_c (.A(TSEL0),
    .X(\select_late[0] ));
 sg13g2_buf_1 detector_enable (.A(TEN),
    .X(DETEN));
endmodule
