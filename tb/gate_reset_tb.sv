`timescale 1ns / 1ps

// Routed netlist of the port and its self-test, with the flow's SDF delays, reset from the states that made the
// first port's CSB glitch: after an odd number of requests, with the port idle, at every 0.25 ns
// of the clock period, and in the high half of a request cycle, before CSB falls. It prints the
// CSB low pulses shorter than the 0.5 ns of the timing table.
module gate_reset_tb;

    localparam real    PERIOD    = 12.5;
    localparam real    CSB_LOW   = 0.5;
    localparam real    STEP      = 0.25;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic [15:0] rdata;
    logic        rvalid;
    logic        csb;
    logic        web;
    logic [3:0]  a;
    logic [15:0] d;
    logic [15:0] q = '0;
    logic        bist_busy;
    logic        bist_done;
    logic        bist_pass;
    logic [3:0]  bist_fail_address;
    logic [15:0] bist_fail_expected;
    logic [15:0] bist_fail_read;

    unaset_host host (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .wdata(wdata),
        .rdata(rdata), .rvalid(rvalid),
        .bist_start(1'b0), .bist_busy(bist_busy), .bist_done(bist_done), .bist_pass(bist_pass),
        .bist_fail_address(bist_fail_address), .bist_fail_expected(bist_fail_expected),
        .bist_fail_read(bist_fail_read),
        .csb(csb), .web(web), .a(a), .d(d), .q(q)
    );

    initial begin
        string sdf;
        if (!$value$plusargs("sdf=%s", sdf)) begin
            $display("gate reset bench: no +sdf= file");
            $fatal(1);
        end
        $sdf_annotate(sdf, host);
    end

    always #(PERIOD / 2) clk = !clk;

    // CSB low pulses, all of them and those shorter than CSB_LOW, and the delay of each CSB fall
    // from the clock's falling edge at the port, which shows that the SDF delays are in
    realtime fell = 0.0;
    realtime clock_fell = 0.0;
    realtime latency_min = 1.0e9;
    realtime latency_max = 0.0;
    integer  falls = 0;
    integer  runts = 0;

    always @(negedge clk) clock_fell = $realtime;

    always @(csb) begin
        if (csb === 1'b0) begin
            fell = $realtime;
            falls += 1;
            if (fell - clock_fell < latency_min) latency_min = fell - clock_fell;
            if (fell - clock_fell > latency_max) latency_max = fell - clock_fell;
        end else if (csb === 1'b1 && falls > 0 && $realtime - fell < CSB_LOW) begin
            runts += 1;
            $display("gate reset bench: CSB low for %0.3f ns at %0.3f ns", $realtime - fell, $realtime);
        end
    end

    // One request or none, driven just after the falling edge as the SoC would
    task automatic operate(input logic request, input logic write, input logic [3:0] address);
        @(negedge clk);
        #1;
        req   = request;
        we    = write;
        addr  = address;
        wdata = {4{address}};
    endtask

    // Reset released between edges, and the third rising edge after it takes requests again
    task automatic release_reset();
        @(negedge clk);
        #2 rst_n = 1'b1;
        operate(1'b0, 1'b0, 4'd0);
        operate(1'b0, 1'b0, 4'd0);
    endtask

    integer expected_falls = 0;
    integer resets = 0;

    // count requests, then reset at offset ns after a rising edge
    task automatic requests_then_reset(input integer count, input real offset, input logic idle);
        for (int i = 0; i < count; i++)
            operate(1'b1, i % 2 == 0, i[3:0]);
        if (idle) begin
            // Every request has had its CSB pulse before the reset
            operate(1'b0, 1'b0, 4'd0);
            expected_falls += count;
        end else
            // The last request is launched on the next edge and dropped before CSB falls
            expected_falls += count - 1;
        @(posedge clk);
        if (idle) @(posedge clk);
        #(offset) rst_n = 1'b0;
        resets += 1;
        release_reset();
    endtask

    initial begin
        #0.1;
        release_reset();

        // Idle after one and after three requests, at every step of the period
        for (real offset = 0.0; offset < PERIOD; offset += STEP) begin
            requests_then_reset(1, offset, 1'b1);
            requests_then_reset(3, offset, 1'b1);
        end
        // In the high half of a request cycle, up to 1 ns before the falling edge
        for (real offset = 0.1; offset < PERIOD / 2 - 1.0; offset += STEP)
            requests_then_reset(1, offset, 1'b0);

        repeat (3) @(posedge clk);
        $display("gate reset bench: %0d resets, %0d CSB falls for %0d expected, %0d shorter than %0.1f ns",
                 resets, falls, expected_falls, runts, CSB_LOW);
        $display("gate reset bench: CSB falls %0.3f to %0.3f ns after clk", latency_min, latency_max);
        $display("csb_runts = %0d", runts);
        if (falls != expected_falls) begin
            $display("gate reset bench: the CSB falls do not match the requests");
            $fatal(1);
        end
        if (latency_min <= 0.0) begin
            $display("gate reset bench: CSB falls with clk, so the netlist has no delays");
            $fatal(1);
        end
        $finish;
    end

endmodule
