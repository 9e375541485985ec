`timescale 1ns / 1ps

// Outputs of the port and self-test through reset, release, the first cycles and a self-test run,
// with unknown inputs while in reset
module reset_tb;

    localparam real PERIOD = 12.5;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        req;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic [15:0] rdata;
    logic        rvalid;
    logic        csb;
    logic        web;
    logic [3:0]  a;
    logic [15:0] d;
    logic [15:0] q;
    logic        bist_start;
    logic        bist_busy;
    logic        bist_done;
    logic        bist_pass;
    logic [3:0]  bist_fail_address;
    logic [15:0] bist_fail_expected;
    logic [15:0] bist_fail_read;

    unaset_host host (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .wdata(wdata),
        .rdata(rdata), .rvalid(rvalid),
        .bist_start(bist_start), .bist_busy(bist_busy), .bist_done(bist_done), .bist_pass(bist_pass),
        .bist_fail_address(bist_fail_address), .bist_fail_expected(bist_fail_expected),
        .bist_fail_read(bist_fail_read),
        .csb(csb), .web(web), .a(a), .d(d), .q(q)
    );

    unaset macro (.CSB(csb), .WEB(web), .A(a), .D(d), .Q(q));

    always #(PERIOD / 2) clk = !clk;

    // Outputs seen unknown, looked at on every change once reset is asserted
    logic [11:0] unknown = '0;
    logic        sampling = 1'b0;
    integer      samples = 0;

    always @(rdata or rvalid or csb or web or a or d or bist_busy or bist_done or bist_pass or
             bist_fail_address or bist_fail_expected or bist_fail_read or sampling) if (sampling) begin
        samples += 1;
        unknown |= {$isunknown(rdata), $isunknown(rvalid), $isunknown(csb),
                    $isunknown(web), $isunknown(a), $isunknown(d),
                    $isunknown(bist_busy), $isunknown(bist_done), $isunknown(bist_pass),
                    $isunknown(bist_fail_address), $isunknown(bist_fail_expected),
                    $isunknown(bist_fail_read)};
    end

    task automatic operate(input logic request, input logic write, input logic [3:0] address,
                           input logic [15:0] data);
        @(negedge clk);
        req   = request;
        we    = write;
        addr  = address;
        wdata = data;
    endtask

    // Reset is asserted a little after time zero, so that every flop sees its edge
    initial begin
        #0.1 rst_n = 1'b0;
        bist_start = 1'bx;
        #0.4 sampling = 1'b1;

        repeat (4) @(negedge clk);
        operate(1'b0, 1'b0, 4'd0, 16'h0000);
        bist_start = 1'b0;
        #3 rst_n = 1'b1;

        repeat (6) operate(1'b0, 1'b0, 4'd0, 16'h0000);
        operate(1'b1, 1'b1, 4'd5, 16'h1234);
        operate(1'b1, 1'b0, 4'd5, 16'h0000);
        repeat (6) operate(1'b0, 1'b0, 4'd0, 16'h0000);

        // Second reset, asserted while idle
        @(posedge clk);
        #2 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        repeat (6) operate(1'b0, 1'b0, 4'd0, 16'h0000);

        // Self-test run after reset
        @(negedge clk) bist_start = 1'b1;
        @(negedge clk) bist_start = 1'b0;
        for (int clocks = 0; clocks < 600 && !bist_done; clocks++) @(negedge clk);
        repeat (3) operate(1'b0, 1'b0, 4'd0, 16'h0000);
        if (!bist_done || !bist_pass) begin
            $display("reset bench: self-test done %b pass %b", bist_done, bist_pass);
            $fatal(1);
        end

        $display("reset bench: %0d output changes, unknown outputs %b", samples, unknown);
        $display("reset bench: order rdata rvalid csb web a d, bist busy done pass address expected read");
        $display("logic.reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
