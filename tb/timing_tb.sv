`timescale 1ns / 1ps

// The macro model's timing checks, driven directly at each limit of the timing table: 10 ps
// inside, exactly at the limit and 10 ps outside, in a write and in a read. Inside and at the
// limit there must be no violation and the right data. Outside there must be exactly one
// violation, X in each word that the model spoils in a write, X on Q in a read, and the other
// words intact.
module timing_tb;

    localparam real MARGIN = 0.01;

    // The timing table of the datasheet, in ns, which the model's defaults must keep
    localparam real TABLE_SETUP    = 0.3;
    localparam real TABLE_HOLD     = 0.6;
    localparam real TABLE_CSB_LOW  = 0.5;
    localparam real TABLE_CSB_HIGH = 0.5;
    localparam real TABLE_CYCLE    = 5.0;

    logic        csb = 1'b1;
    logic        web = 1'b1;
    logic [3:0]  a = '0;
    logic [15:0] d = '0;
    logic [15:0] q;

    // The model with its default timing
    unaset macro (.CSB(csb), .WEB(web), .A(a), .D(d), .Q(q));

    // Words the macro should hold
    logic [15:0] expected [16];
    integer      failed_cases = 0;
    integer      cases = 0;

    // The two words of every case. Each case moves A from OTHER to TARGET.
    localparam logic [3:0] TARGET = 4'd9;
    localparam logic [3:0] OTHER  = 4'd6;

    // Clean cycles: inputs 1 ns before CSB falls and held 2 ns after it, CSB low 2 ns,
    // the next cycle 7 ns after the fall
    task automatic clean_cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
        web = !write;
        a   = address;
        d   = data;
        #1 csb = 1'b0;
        #2 csb = 1'b1;
        #5;
    endtask

    task automatic clean_write(input logic [3:0] address, input logic [15:0] data);
        clean_cycle(1'b1, address, data);
        expected[address] = data;
    endtask

    // Q is read 6 ns after the fall, past the 5 ns access
    task automatic clean_read(input logic [3:0] address, output logic [15:0] word);
        clean_cycle(1'b0, address, 16'h0000);
        word = q;
    endtask

    // The case under test: which limit, how far from it (positive is inside), write or read
    typedef enum {SETUP, HOLD, CSB_LOW, CSB_HIGH, CYCLE} limit_t;

    task automatic drive_case(input limit_t limit, input real offset, input logic write, input logic [15:0] data);
        // Inputs start at OTHER with the other operation's enable, so that every one of them moves
        web = write;
        a   = OTHER;
        d   = ~data;
        #4;
        case (limit)
            SETUP: begin
                web = !write;
                a   = TARGET;
                d   = data;
                #(TABLE_SETUP + offset) csb = 1'b0;
                #3 csb = 1'b1;
            end
            HOLD: begin
                web = !write;
                a   = TARGET;
                d   = data;
                #2 csb = 1'b0;
                #(TABLE_HOLD + offset);
                a = OTHER;
                d = ~data;
                #3 csb = 1'b1;
            end
            CSB_LOW: begin
                web = !write;
                a   = TARGET;
                d   = data;
                #2 csb = 1'b0;
                #(TABLE_CSB_LOW + offset) csb = 1'b1;
                #3;
            end
            CSB_HIGH: begin
                // A read of OTHER with CSB low for a whole cycle, then the case's cycle
                web = 1'b1;
                #2 csb = 1'b0;
                #2;
                web = !write;
                a   = TARGET;
                d   = data;
                #(TABLE_CYCLE - 2) csb = 1'b1;
                #(TABLE_CSB_HIGH + offset) csb = 1'b0;
                #3 csb = 1'b1;
            end
            CYCLE: begin
                // A read of OTHER with CSB low 2 ns, then the case's cycle
                web = 1'b1;
                #2 csb = 1'b0;
                #2 csb = 1'b1;
                web = !write;
                a   = TARGET;
                d   = data;
                #(TABLE_CYCLE - 2 + offset) csb = 1'b0;
                #3 csb = 1'b1;
            end
        endcase
        // Past the access and the cycle of the last fall
        #5;
    endtask

    task automatic run_case(input limit_t limit, input real offset, input logic write);
        logic [15:0] data;
        logic [15:0] q_after;
        logic [15:0] target_word;
        logic [15:0] other_word;
        logic [15:0] other_before;
        integer      violations;
        logic        passes;
        logic        spoils_other;
        string       problem;

        cases += 1;
        data         = 16'h1000 * cases ^ 16'h0a5c;
        passes       = offset >= 0.0;
        // A write outside setup, hold, CSB high and cycle spoils both words that A moved between,
        // and outside the CSB low pulse only the word of the cycle
        spoils_other = write && limit != CSB_LOW;
        other_before = expected[OTHER];

        violations = macro.violations;
        drive_case(limit, offset, write, data);
        q_after    = q;
        violations = macro.violations - violations;
        clean_read(TARGET, target_word);
        clean_read(OTHER, other_word);

        problem = "";
        if (passes) begin
            if (violations != 0)
                problem = $sformatf("%0d violations", violations);
            else if (!write && q_after !== expected[TARGET])
                problem = $sformatf("Q %h, expected %h", q_after, expected[TARGET]);
            else if (write && target_word !== data)
                problem = $sformatf("word %h, expected %h", target_word, data);
            else if (other_word !== other_before)
                problem = $sformatf("other word %h, expected %h", other_word, other_before);
        end else begin
            if (violations != 1)
                problem = $sformatf("%0d violations, expected 1", violations);
            else if (!write && q_after !== 16'hxxxx)
                problem = $sformatf("Q %h, expected all X", q_after);
            else if (write && target_word !== 16'hxxxx)
                problem = $sformatf("word %h, expected all X", target_word);
            else if (!write && target_word !== expected[TARGET])
                problem = $sformatf("word %h after the read, expected %h", target_word, expected[TARGET]);
            else if (spoils_other && other_word !== 16'hxxxx)
                problem = $sformatf("other word %h, expected all X", other_word);
            else if (!spoils_other && other_word !== other_before)
                problem = $sformatf("other word %h, expected %h", other_word, other_before);
        end
        if (write && passes)
            expected[TARGET] = data;

        if (problem != "")
            failed_cases += 1;
        else
            problem = "ok";
        $display("timing bench: %-8s %6.3f ns (%-7s) %-5s %0d violations  %s", limit.name(),
                 limit_value(limit) + offset, passes ? (offset > 0.0 ? "inside" : "at") : "outside",
                 write ? "write" : "read", violations, problem);

        // Both words written cleanly again for the next case
        clean_write(TARGET, ~data);
        clean_write(OTHER, data ^ 16'h00ff);
    endtask

    function automatic real limit_value(input limit_t limit);
        case (limit)
            SETUP:    return TABLE_SETUP;
            HOLD:     return TABLE_HOLD;
            CSB_LOW:  return TABLE_CSB_LOW;
            CSB_HIGH: return TABLE_CSB_HIGH;
            default:  return TABLE_CYCLE;
        endcase
    endfunction

    initial begin
        limit_t limit;

        #1;
        for (int word = 0; word < 16; word++)
            clean_write(word, 16'h1111 * word);
        if (macro.violations != 0) begin
            $display("timing bench: %0d violations in the clean writes", macro.violations);
            failed_cases += 1;
        end

        limit = limit.first();
        forever begin
            // 10 ps inside, at the limit, 10 ps outside
            for (int side = 1; side >= -1; side--) begin
                run_case(limit, side * MARGIN, 1'b1);
                run_case(limit, side * MARGIN, 1'b0);
            end
            if (limit == limit.last()) break;
            limit = limit.next();
        end

        $display("timing bench: %0d cases, %0d failed, %0d violations in all", cases, failed_cases, macro.violations);
        $display("logic.timing_failures = %0d", failed_cases);
        $finish;
    end

endmodule
