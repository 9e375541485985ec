`timescale 1ns / 1ps

// Host port and macro model under directed and random traffic, checked against a reference memory
module logic_tb;

    localparam real    PERIOD      = 12.5;
    localparam integer CYCLE_LIMIT = 10000;
    localparam integer SEED        = 7321;

    logic        clk = 1'b0;
    logic        rst_n;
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
    logic [15:0] q;

    unaset_port port (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .wdata(wdata),
        .rdata(rdata), .rvalid(rvalid), .csb(csb), .web(web), .a(a), .d(d), .q(q)
    );

    unaset macro (.CSB(csb), .WEB(web), .A(a), .D(d), .Q(q));

    always #(PERIOD / 2) clk = !clk;

    // Reference memory and scoreboard
    logic [15:0] reference [16];
    logic        pending = 1'b0;
    logic        pending_write;
    logic [3:0]  pending_address;
    logic [15:0] pending_data;
    integer      cycles = 0;
    integer      requests_done = 0;
    integer      reads_checked = 0;
    integer      mismatches = 0;

    // A request still waiting for its CSB fall is dropped by reset
    always @(negedge rst_n) pending = 1'b0;

    always @(posedge clk) begin : scoreboard
        logic        expect_valid;
        logic [15:0] expect_data;

        cycles += 1;
        if (cycles > CYCLE_LIMIT) begin
            $display("logic bench: stopped after %0d cycles", cycles);
            $fatal(1);
        end

        // The request of the last edge has had its macro cycle by now
        expect_valid = 1'b0;
        expect_data  = 'x;
        if (pending) begin
            requests_done += 1;
            if (pending_write)
                reference[pending_address] = pending_data;
            else begin
                expect_valid = 1'b1;
                expect_data  = reference[pending_address];
            end
        end

        pending         = rst_n && req;
        pending_write   = we;
        pending_address = addr;
        pending_data    = wdata;

        #1;
        if (rst_n) begin
            if (rvalid !== expect_valid)
                mismatch($sformatf("rvalid %b, expected %b", rvalid, expect_valid));
            else if (expect_valid) begin
                reads_checked += 1;
                if ($isunknown(expect_data) || rdata !== expect_data)
                    mismatch($sformatf("rdata %h, expected %h", rdata, expect_data));
            end
        end
    end

    task automatic mismatch(input string what);
        mismatches += 1;
        if (mismatches <= 20)
            $display("logic bench: %s at %0.3f ns", what, $realtime);
    endtask

    // Stimulus, driven on the falling edge
    integer seed = SEED;

    task automatic operate(input logic request, input logic write, input logic [3:0] address,
                           input logic [15:0] data);
        @(negedge clk);
        req   = request;
        we    = write;
        addr  = address;
        wdata = data;
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        operate(1'b1, 1'b1, address, data);
    endtask

    // Write data is scrambled on reads and idle cycles to show that the port ignores it
    task automatic read_word(input logic [3:0] address);
        operate(1'b1, 1'b0, address, $random(seed));
    endtask

    task automatic idle(input integer count);
        repeat (count) operate(1'b0, $random(seed), $random(seed), $random(seed));
    endtask

    task automatic fill_and_read(input logic [15:0] even, input logic [15:0] odd);
        for (int word = 0; word < 16; word++) write_word(word, word % 2 ? odd : even);
        for (int word = 0; word < 16; word++) read_word(word);
    endtask

    task automatic random_traffic(input integer count);
        integer draw;

        repeat (count) begin
            draw = $unsigned($random(seed)) % 100;
            if (draw < 40)
                write_word($random(seed), pick_data());
            else if (draw < 80)
                read_word($random(seed));
            else if (draw < 95)
                idle(1);
            else
                idle(2 + $unsigned($random(seed)) % 6);
        end
    endtask

    function automatic logic [15:0] pick_data();
        case ($unsigned($random(seed)) % 8)
            0:       return 16'h0000;
            1:       return 16'hffff;
            2:       return 16'haaaa;
            3:       return 16'h5555;
            default: return $random(seed);
        endcase
    endfunction

    // Reset with the clock running and random requests, released between edges. The port takes
    // requests again from the third rising edge after the release.
    task automatic reset_port(input integer cycles_held);
        rst_n = 1'b0;
        repeat (cycles_held) operate($random(seed), $random(seed), $random(seed), $random(seed));
        idle(1);
        #2 rst_n = 1'b1;
        idle(2);
    endtask

    integer failures;

    initial begin
        #0.1;
        reset_port(3);

        // Every word, back to back
        fill_and_read(16'h0000, 16'h0000);
        fill_and_read(16'hffff, 16'hffff);
        fill_and_read(16'haaaa, 16'h5555);
        fill_and_read(16'h5555, 16'haaaa);

        // Read right after a write of the same word
        for (int word = 0; word < 16; word++) begin
            write_word(word, {4{word[3:0]}} ^ 16'h0f0f);
            read_word(word);
        end

        // Reads twice over, then idle gaps between write and read
        for (int word = 15; word >= 0; word--) begin
            read_word(word);
            read_word(word);
        end
        for (int word = 0; word < 16; word++) begin
            write_word(word, ~{4{word[3:0]}});
            idle(word % 4);
            read_word(word);
            idle(1);
        end

        random_traffic(2000);

        // Reset in the middle of traffic, just after a write has been launched. CSB is high there,
        // so the write is dropped and the words already stored must survive.
        read_word(3);
        write_word(7, ~reference[7]);
        @(posedge clk);
        #3;
        reset_port(3);
        for (int word = 0; word < 16; word++) read_word(word);

        random_traffic(2000);
        for (int word = 0; word < 16; word++) read_word(word);
        idle(3);

        failures = mismatches + macro.violations;
        if (macro.cycles != requests_done) begin
            $display("logic bench: %0d macro cycles for %0d requests", macro.cycles, requests_done);
            failures += 1;
        end
        $display("logic bench: %0d cycles, %0d requests, %0d reads checked, %0d mismatches, %0d macro violations",
                 cycles, requests_done, reads_checked, mismatches, macro.violations);
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
