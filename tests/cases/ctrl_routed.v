// =============================================================================
// ctrl_routed.v : routed-netlist case for make_ctrl.py
// =============================================================================
module ctrl (en,
    enb,
    s04,
    s05,
    s06,
    sel0,
    sel1);
 input en;
 output enb;
 output s04;
 output s05;
 output s06;
 input sel0;
 input sel1;

 wire \dec.n[0] ;
 wire one;

 sg13g2_inv_1 \dec.inv  (.Y(enb),
    .A(en));
 sg13g2_nor2b_1 _1_ (.A(sel0),
    .B_N(sel1),
    .Y(s06));
 sg13g2_nor2b_1 _2_ (.A(sel1),
    .B_N(sel0),
    .Y(s05));
 sg13g2_xnor2_1 _3_ (.Y(\dec.n[0] ),
    .A(sel1),
    .B(sel0));
 sg13g2_buf_1 output4 (.A(\dec.n[0] ),
    .X(s04));
 sg13g2_tiehi TIE_5 (.L_HI(one));
 sg13g2_fill_2 FILLER_0 ();
 sg13g2_decap_4 DECAP_1 ();
endmodule
