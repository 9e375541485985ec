// Excerpt of the routed netlist of the host port and its self-test: the cells from clk and launched to csb
 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_8 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_nand2b_2 \port.csb_gate  (.Y(net70),
    .B(\port.launched ),
    .A_N(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \port.launched$_DFF_PN0_  (.RESET_B(\bist.reset_sync[1] ),
    .D(_131_),
    .Q(\port.launched ),
    .CLK(clknet_4_12__leaf_clk_regs));
 sg13g2_buf_1 output85 (.A(net70),
    .X(csb));
