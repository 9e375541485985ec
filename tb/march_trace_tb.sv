`timescale 1ns / 1ps

// Macro cycles of one self-test run against the macro model, written to the +trace= file
module march_trace_tb;

    localparam real    PERIOD    = 12.5;
    localparam integer RUN_LIMIT = 600;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bist_start = 1'b0;
    logic        bist_busy;
    logic        bist_done;
    logic        bist_pass;
    logic [3:0]  bist_fail_address;
    logic [15:0] bist_fail_expected;
    logic [15:0] bist_fail_read;
    logic [15:0] rdata;
    logic        rvalid;
    logic        csb;
    logic        web;
    logic [3:0]  a;
    logic [15:0] d;
    logic [15:0] q;

    unaset_host host (
        .clk(clk), .rst_n(rst_n), .req(1'b0), .we(1'b0), .addr(4'd0), .wdata(16'h0000),
        .rdata(rdata), .rvalid(rvalid),
        .bist_start(bist_start), .bist_busy(bist_busy), .bist_done(bist_done), .bist_pass(bist_pass),
        .bist_fail_address(bist_fail_address), .bist_fail_expected(bist_fail_expected),
        .bist_fail_read(bist_fail_read),
        .csb(csb), .web(web), .a(a), .d(d), .q(q)
    );

    unaset macro (.CSB(csb), .WEB(web), .A(a), .D(d), .Q(q));

    always #(PERIOD / 2) clk = !clk;

    // One line a CSB fall
    // The expected word is the self-test's own, from the stage that holds the launched request
    integer trace;
    integer cycles = 0;

    always @(negedge csb) begin
        cycles += 1;
        if (web)
            $fdisplay(trace, "%0.3f r %0d %h %h", $realtime, a, d, host.bist.expected_launched);
        else
            $fdisplay(trace, "%0.3f w %0d %h -", $realtime, a, d);
    end

    initial begin
        string path;
        integer clocks;

        if (!$value$plusargs("trace=%s", path)) begin
            $display("march trace bench: no +trace= file");
            $fatal(1);
        end
        trace = $fopen(path, "w");
        if (trace == 0) begin
            $display("march trace bench: cannot open %s", path);
            $fatal(1);
        end
        $fdisplay(trace, "# CSB fall (ns), read or write, A, D and expected Q in hex");

        #0.1;
        repeat (3) @(negedge clk);
        #2 rst_n = 1'b1;
        repeat (4) @(negedge clk);
        bist_start = 1'b1;
        @(negedge clk) bist_start = 1'b0;
        clocks = 1;
        while (!bist_done && clocks < RUN_LIMIT) begin
            @(negedge clk);
            clocks += 1;
        end
        $fclose(trace);

        $display("march trace bench: %0d macro cycles, done %b pass %b, %0d macro violations",
                 cycles, bist_done, bist_pass, macro.violations);
        if (!bist_done || !bist_pass || macro.violations != 0) begin
            $display("march trace bench: the self-test did not pass on the macro model");
            $fatal(1);
        end
        $finish;
    end

endmodule
