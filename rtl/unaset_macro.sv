`timescale 1ns / 1ps

// Simulation model of the unaset macro. Each CSB fall starts a cycle that samples WEB, A and D.
// A write stores D, and a read shows X on Q until the access time and then the stored word. Q
// holds otherwise. The timing rules of the macro are checked on every edge, and a violation is
// reported, counted in violations, and turns into X whatever the real macro could get wrong.
module unaset #(
    parameter real SETUP    = 0.3,
    parameter real HOLD     = 0.6,
    parameter real ACCESS   = 5.0,
    parameter real CSB_LOW  = 0.5,
    parameter real CSB_HIGH = 0.5,
    parameter real CYCLE    = 5.0
) (
    input  logic        CSB,
    input  logic        WEB,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    logic [15:0] memory [16];
    integer      violations = 0;
    integer      cycles = 0;

    // Edge times, in ns
    realtime last_fall   = -1.0e9;
    realtime last_rise   = -1.0e9;
    realtime last_change = -1.0e9;

    // State of the current cycle
    logic        csb_level;
    logic        cycle_write = 1'b0;
    logic [3:0]  cycle_address;
    logic [3:0]  address_seen;
    logic [3:0]  previous_address;
    logic [15:0] read_word;
    logic        spoiled = 1'b0;
    integer      delivered_cycle = 0;

    initial Q = 'x;

    // An interval exactly at its limit passes, whatever the rounding of the times
    function automatic logic shorter(input realtime interval, input real limit);
        return interval < limit - 0.0005;
    endfunction

    task automatic report(input string what);
        violations += 1;
        $display("unaset: %s at %0.3f ns", what, $realtime);
    endtask

    // Words at both addresses can be hit when A moves inside the window
    task automatic spoil(input logic [3:0] first, input logic [3:0] second);
        spoiled = 1'b1;
        if (cycle_write !== 1'b0) begin
            if ($isunknown(first) || $isunknown(second))
                for (int word = 0; word < 16; word++) memory[word] = 'x;
            else begin
                memory[first]  = 'x;
                memory[second] = 'x;
            end
        end
        if (cycle_write !== 1'b1)
            Q = 'x;
    endtask

    task automatic start_cycle();
        logic bad;

        bad = 1'b0;
        cycles += 1;
        if (shorter($realtime - last_fall, CYCLE)) begin
            report("cycle time too short");
            bad = 1'b1;
        end
        if (shorter($realtime - last_rise, CSB_HIGH)) begin
            report("CSB high pulse too short");
            bad = 1'b1;
        end
        if (shorter($realtime - last_change, SETUP)) begin
            report("setup violated");
            bad = 1'b1;
        end
        if ($isunknown(WEB) || $isunknown(A)) begin
            report("WEB or A unknown at CSB fall");
            bad = 1'b1;
        end

        last_fall     = $realtime;
        cycle_write   = !WEB;
        cycle_address = A;
        spoiled       = 1'b0;

        if (bad)
            spoil(A, previous_address);
        else if (cycle_write)
            memory[A] = D;
        else begin
            read_word = memory[A];
            Q = 'x;
            delivered_cycle <= #(ACCESS) cycles;
        end
    endtask

    // CSB edges
    // A driver that starts high from a declaration gives no event, so the level is read once at
    // time zero as well
    initial csb_level = CSB;

    always @(CSB) begin
        if (csb_level === 1'b1 && CSB === 1'b0)
            start_cycle();
        else if (csb_level === 1'b0 && CSB === 1'b1) begin
            last_rise = $realtime;
            if (shorter($realtime - last_fall, CSB_LOW)) begin
                report("CSB low pulse too short");
                spoil(cycle_address, cycle_address);
            end
        end else if (CSB !== csb_level && !(csb_level === 1'bx && CSB === 1'b1)) begin
            // An unknown CSB can start a cycle of either kind
            report("CSB unknown");
            cycle_write = 1'bx;
            spoil(A, A);
        end
        csb_level = CSB;
    end

    // Input changes
    always @(WEB or A or D) begin
        last_change = $realtime;
        if (A !== address_seen) begin
            previous_address = address_seen;
            address_seen     = A;
        end
        if (shorter($realtime - last_fall, HOLD)) begin
            report("hold violated");
            spoil(cycle_address, A);
        end
    end

    // Read data after the access time
    // Each read schedules its own update, so back-to-back reads at the minimum cycle are not lost
    always @(delivered_cycle)
        if (delivered_cycle == cycles && !spoiled)
            Q = read_word;

endmodule
