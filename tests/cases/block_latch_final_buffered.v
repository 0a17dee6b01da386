module guard (arm,
    q,
    reset_n,
    sense);
 input arm;
 output q;
 input reset_n;
 input sense;

 wire net1;
 wire net2;
 wire armed_n;

 hush__tap_1 PHY_EDGE_ROW_0_Left_2 ();
 hush__tap_1 PHY_EDGE_ROW_0_Right_1 ();
 hush__buf_2 input1 (.A(arm),
    .X(net1));
 hush__schmitt_nand2_1 gate (.A(sense),
    .B(net1),
    .Y(armed_n));
 hush__buf_2 rebuffer2 (.A(armed_n),
    .X(net2));
 hush__srlatch_n_1 latch (.Q(q),
    .R_N(reset_n),
    .S_N(net2));
endmodule
