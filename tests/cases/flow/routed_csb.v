// Excerpt of the routed netlist of the host port: the cells from clk and launched to csb
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_1_0__f_clk (.X(clknet_1_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_nand2b_2 csb_gate (.Y(net44),
    .B(launched),
    .A_N(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \launched$_DFF_PN0_  (.RESET_B(net105),
    .D(net21),
    .Q(launched),
    .CLK(clknet_3_5__leaf_clk_regs));
 sg13g2_buf_1 output45 (.A(net44),
    .X(csb));
