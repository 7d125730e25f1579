module ldo_ctrl (BUF_ON,
    EN,
    LOAD_ON,
    TM0,
    TM1);
 output BUF_ON;
 input EN;
 output LOAD_ON;
 input TM0;
 input TM1;

 wire enable;
 wire load;

 sg13g2_buf_1 input1 (.A(EN),
    .X(enable));
 sg13g2_and2_1 _0_ (.A(enable),
    .B(TM0),
    .X(load));
 sg13g2_buf_4 output2 (.A(load),
    .X(LOAD_ON));
 sg13g2_nand2b_1 _1_ (.Y(BUF_ON),
    .A_N(TM1),
    .B(enable));
endmodule
