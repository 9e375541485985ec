`timescale 1ns / 1ps

// March C- self-test through the host port, once against the macro model and then against the
// bench's own copy of it with one memory fault at a time
module march_tb;

    localparam real    PERIOD     = 12.5;
    localparam integer RUN_LIMIT  = 600;
    localparam integer MARCH_OPS  = 3 * 16 * 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;

    always #(PERIOD / 2) clk = !clk;

    // Self-test against the macro model
    logic        clean_start = 1'b0;
    logic        clean_busy;
    logic        clean_done;
    logic        clean_pass;
    logic [3:0]  clean_fail_address;
    logic [15:0] clean_fail_expected;
    logic [15:0] clean_fail_read;
    logic [15:0] clean_rdata;
    logic        clean_rvalid;
    logic        clean_csb;
    logic        clean_web;
    logic [3:0]  clean_a;
    logic [15:0] clean_d;
    logic [15:0] clean_q;

    unaset_host clean (
        .clk(clk), .rst_n(rst_n), .req(1'b0), .we(1'b0), .addr(4'd0), .wdata(16'h0000),
        .rdata(clean_rdata), .rvalid(clean_rvalid),
        .bist_start(clean_start), .bist_busy(clean_busy), .bist_done(clean_done), .bist_pass(clean_pass),
        .bist_fail_address(clean_fail_address), .bist_fail_expected(clean_fail_expected),
        .bist_fail_read(clean_fail_read),
        .csb(clean_csb), .web(clean_web), .a(clean_a), .d(clean_d), .q(clean_q)
    );

    unaset clean_macro (.CSB(clean_csb), .WEB(clean_web), .A(clean_a), .D(clean_d), .Q(clean_q));

    // Self-test against the faulty copy
    logic        faulty_start = 1'b0;
    logic        faulty_busy;
    logic        faulty_done;
    logic        faulty_pass;
    logic [3:0]  faulty_fail_address;
    logic [15:0] faulty_fail_expected;
    logic [15:0] faulty_fail_read;
    logic [15:0] faulty_rdata;
    logic        faulty_rvalid;
    logic        faulty_csb;
    logic        faulty_web;
    logic [3:0]  faulty_a;
    logic [15:0] faulty_d;
    logic [15:0] faulty_q;

    unaset_host faulty (
        .clk(clk), .rst_n(rst_n), .req(1'b0), .we(1'b0), .addr(4'd0), .wdata(16'h0000),
        .rdata(faulty_rdata), .rvalid(faulty_rvalid),
        .bist_start(faulty_start), .bist_busy(faulty_busy), .bist_done(faulty_done), .bist_pass(faulty_pass),
        .bist_fail_address(faulty_fail_address), .bist_fail_expected(faulty_fail_expected),
        .bist_fail_read(faulty_fail_read),
        .csb(faulty_csb), .web(faulty_web), .a(faulty_a), .d(faulty_d), .q(faulty_q)
    );

    march_macro faulty_macro (.CSB(faulty_csb), .WEB(faulty_web), .A(faulty_a), .D(faulty_d), .Q(faulty_q));

    // One run of a self-test, from the start pulse to done, in clocks
    integer clocks;

    task automatic run_clean();
        @(negedge clk) clean_start = 1'b1;
        @(negedge clk) clean_start = 1'b0;
        clocks = 1;
        while (!clean_done && clocks < RUN_LIMIT) begin
            @(negedge clk);
            clocks += 1;
        end
    endtask

    task automatic run_faulty();
        @(negedge clk) faulty_start = 1'b1;
        @(negedge clk) faulty_start = 1'b0;
        clocks = 1;
        while (!faulty_done && clocks < RUN_LIMIT) begin
            @(negedge clk);
            clocks += 1;
        end
    endtask

    // Fault classes
    localparam integer CLASSES = 9;

    function automatic string class_name(input integer index);
        case (index)
            0:       return "stuck_at";
            1:       return "transition";
            2:       return "word_inversion";
            3:       return "word_idempotent";
            4:       return "bit_inversion";
            5:       return "bit_idempotent";
            6:       return "decoder_shared";
            7:       return "decoder_none";
            default: return "read_destructive";
        endcase
    endfunction

    integer faults [CLASSES];
    integer detected [CLASSES];
    integer expected_misses [CLASSES];
    integer unexpected_misses [CLASSES];
    integer stalls = 0;

    // Faults that March C- cannot see
    // A read that gives the right word and then flips the cell is missed, because every read of
    // March C- is followed by a write of the same word or by the end of its background, so the
    // flipped cell is never read again. Catching it takes two reads in a row (March SS).
    function automatic logic masked(input integer index);
        return index == 8;
    endfunction

    task automatic inject(input integer index);
        faulty_macro.clear(16'h0000);
        run_faulty();
        faults[index] += 1;
        if (clocks >= RUN_LIMIT) begin
            stalls += 1;
            unexpected_misses[index] += 1;
        end else if (!faulty_pass)
            detected[index] += 1;
        else if (masked(index))
            expected_misses[index] += 1;
        else begin
            unexpected_misses[index] += 1;
            if (unexpected_misses[index] <= 5)
                $display("march bench: %s missed, victim %0d.%0d aggressor %0d.%0d value %b rising %b",
                         class_name(index), faulty_macro.victim_word, faulty_macro.victim_bit,
                         faulty_macro.aggressor_word, faulty_macro.aggressor_bit,
                         faulty_macro.value, faulty_macro.rising);
        end
    endtask

    task automatic set_fault(input integer kind, input integer victim_word, input integer victim_bit,
                             input integer aggressor_word, input integer aggressor_bit, input logic value,
                             input logic rising);
        faulty_macro.kind           = kind;
        faulty_macro.victim_word    = victim_word;
        faulty_macro.victim_bit     = victim_bit;
        faulty_macro.aggressor_word = aggressor_word;
        faulty_macro.aggressor_bit  = aggressor_bit;
        faulty_macro.value          = value;
        faulty_macro.rising         = rising;
    endtask

    // Neighbouring pairs, both ways round, with every trigger and forced level
    task automatic couplings(input integer inversion, input integer idempotent, input logic by_word);
        for (int word = 0; word < 16; word++)
            for (int bit_index = 0; bit_index < 16; bit_index++)
                for (int step = -1; step <= 1; step += 2) begin
                    integer victim_word;
                    integer victim_bit;

                    victim_word = by_word ? word + step : word;
                    victim_bit  = by_word ? bit_index : bit_index + step;
                    if (victim_word < 0 || victim_word > 15 || victim_bit < 0 || victim_bit > 15)
                        continue;
                    for (int rising = 0; rising < 2; rising++) begin
                        set_fault(march_faults::COUPLING_INVERSION, victim_word, victim_bit, word, bit_index, 1'b0, rising);
                        inject(inversion);
                        for (int value = 0; value < 2; value++) begin
                            set_fault(march_faults::COUPLING_IDEMPOTENT, victim_word, victim_bit, word, bit_index,
                                      value, rising);
                            inject(idempotent);
                        end
                    end
                end
    endtask

    integer failures = 0;
    integer total_faults = 0;
    integer total_detected = 0;
    integer total_expected = 0;
    integer total_unexpected = 0;
    integer march_clocks;

    initial begin
        for (int index = 0; index < CLASSES; index++) begin
            faults[index] = 0;
            detected[index] = 0;
            expected_misses[index] = 0;
            unexpected_misses[index] = 0;
        end

        #0.1;
        repeat (3) @(negedge clk);
        #2 rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // Fault-free run
        run_clean();
        march_clocks = clocks;
        if (!clean_done || !clean_pass) begin
            $display("march bench: model run done %b pass %b, address %0d expected %h read %h",
                     clean_done, clean_pass, clean_fail_address, clean_fail_expected, clean_fail_read);
            failures += 1;
        end
        if (clean_macro.violations != 0 || clean_macro.cycles != MARCH_OPS) begin
            $display("march bench: model run gave %0d macro cycles for %0d and %0d violations",
                     clean_macro.cycles, MARCH_OPS, clean_macro.violations);
            failures += 1;
        end
        $display("march bench: model run %0d clocks from start to done, %0d macro cycles", march_clocks,
                 clean_macro.cycles);

        // Cell faults
        for (int word = 0; word < 16; word++)
            for (int bit_index = 0; bit_index < 16; bit_index++)
                for (int level = 0; level < 2; level++) begin
                    set_fault(march_faults::STUCK_AT, word, bit_index, 0, 0, level, 1'b0);
                    inject(0);
                    set_fault(march_faults::TRANSITION, word, bit_index, 0, 0, 1'b0, level);
                    inject(1);
                    set_fault(march_faults::READ_DESTRUCTIVE, word, bit_index, 0, 0, level, 1'b0);
                    inject(8);
                end

        couplings(2, 3, 1'b1);
        couplings(4, 5, 1'b0);

        // Decoder faults
        for (int address = 0; address < 16; address++) begin
            for (int word = 0; word < 16; word++)
                if (word != address) begin
                    set_fault(march_faults::DECODER_SHARED, word, 0, address, 0, 1'b0, 1'b0);
                    inject(6);
                end
            for (int level = 0; level < 2; level++) begin
                set_fault(march_faults::DECODER_NONE, 0, 0, address, 0, level, 1'b0);
                inject(7);
            end
        end

        // Figures
        for (int index = 0; index < CLASSES; index++) begin
            $display("march bench: %-16s %5d faults, %5d detected, %4d expected misses, %4d other misses",
                     class_name(index), faults[index], detected[index], expected_misses[index],
                     unexpected_misses[index]);
            total_faults += faults[index];
            total_detected += detected[index];
            total_expected += expected_misses[index];
            total_unexpected += unexpected_misses[index];
        end
        if (stalls != 0)
            $display("march bench: %0d runs did not finish within %0d clocks", stalls, RUN_LIMIT);
        for (int index = 0; index < CLASSES; index++)
            $display("logic.march_%s_detected = %0d", class_name(index), detected[index]);
        $display("logic.march_faults = %0d", total_faults);
        $display("logic.march_detected = %0d", total_detected);
        $display("logic.march_expected_misses = %0d", total_expected);
        $display("logic.march_unexpected_misses = %0d", total_unexpected);
        $display("logic.march_clocks = %0d", march_clocks);
        $display("logic.march_failures = %0d", failures);
        $finish;
    end

endmodule
