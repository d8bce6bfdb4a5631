// Routed netlist in the flow's form, cut down for the netlist writer's tests
module mimro_seq (clk,
    d,
    q);
 input clk;
 input [1:0] d;
 output q;

 wire net1;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_1 ();
 sky130_fd_sc_hd__decap_3 PHY_EDGE_ROW_0_Left_2 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_3 ();
 sky130_fd_sc_hd__dlygate4sd3_1 \d_branch[0].delay  (.A(d[0]),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \q$_DFF_PN0_  (.D(net1),
    .RESET_B(d[1]),
    .CLK(clk),
    .Q(q));
 sky130_fd_sc_hd__clkbuf_4 clkload0 (.A(clk));
endmodule
