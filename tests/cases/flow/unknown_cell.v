module gain_decoder (GAIN0,
    GAIN1,
    SW1,
    SW1B,
    SW2,
    SW2B,
    SW3,
    SW3B);
 input GAIN0;
 input GAIN1;
 output SW1;
 output SW1B;
 output SW2;
 output SW2B;
 output SW3;
 output SW3B;

 wire net1;

 sg13g2_inv_1 _0_ (.Y(net1),
    .A(GAIN1));
 sg13g2_buf_1 output1 (.A(net1),
    .X(SW2));
 sg13g2_nand2_7 _1_ (.Y(SW1),
    .B(GAIN1),
    .A(GAIN0));
 sg13g2_buf_1 output2 (.A(GAIN1),
    .X(SW2B));
 sg13g2_buf_1 output3 (.A(GAIN1),
    .X(SW1B));
 sg13g2_buf_1 output4 (.A(GAIN0),
    .X(SW3B));
 sg13g2_buf_1 output5 (.A(GAIN0),
    .X(SW3));
endmodule
