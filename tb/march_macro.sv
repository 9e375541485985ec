`timescale 1ns / 1ps

// The macro model's storage and read timing, with one memory fault set by the march bench

package march_faults;
    localparam integer NONE                = 0;
    localparam integer STUCK_AT            = 1;
    localparam integer TRANSITION          = 2;
    localparam integer COUPLING_INVERSION  = 3;
    localparam integer COUPLING_IDEMPOTENT = 4;
    localparam integer DECODER_SHARED      = 5;
    localparam integer DECODER_NONE        = 6;
    localparam integer READ_DESTRUCTIVE    = 7;
endpackage

module march_macro #(
    parameter real ACCESS = 5.0
) (
    input  logic        CSB,
    input  logic        WEB,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    import march_faults::*;

    // Fault under test
    // The victim cell is (victim_word, victim_bit), the aggressor (aggressor_word, aggressor_bit).
    // value is the stuck or forced level, or the level that a read flips, and rising picks the
    // transition that fails or that triggers the coupling. For decoder faults, aggressor_word is the address and victim_word the word
    // that it reaches, and value is what a read of an address that reaches no word gives.
    integer     kind = NONE;
    logic [3:0] victim_word = '0;
    logic [3:0] victim_bit = '0;
    logic [3:0] aggressor_word = '0;
    logic [3:0] aggressor_bit = '0;
    logic       value = 1'b0;
    logic       rising = 1'b0;

    logic [15:0] memory [16];
    integer      cycles = 0;
    integer      delivered_cycle = 0;
    logic [15:0] read_word;

    initial Q = 'x;

    task automatic clear(input logic [15:0] word);
        for (int index = 0; index < 16; index++) memory[index] = word;
        if (kind == STUCK_AT)
            memory[victim_word][victim_bit] = value;
    endtask

    function automatic logic selects_none(input logic [3:0] address);
        return kind == DECODER_NONE && address == aggressor_word;
    endfunction

    function automatic logic [3:0] decoded(input logic [3:0] address);
        return kind == DECODER_SHARED && address == aggressor_word ? victim_word : address;
    endfunction

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        logic [3:0]  word;
        logic [15:0] old;
        logic        moved;

        if (selects_none(address))
            return;
        word = decoded(address);
        old  = memory[word];

        if (kind == TRANSITION && word == victim_word && old[victim_bit] == !rising && data[victim_bit] == rising)
            data[victim_bit] = !rising;
        memory[word] = data;

        // The aggressor's transition disturbs the victim once the write has settled
        moved = word == aggressor_word && old[aggressor_bit] == !rising && data[aggressor_bit] == rising;
        if (moved && kind == COUPLING_INVERSION)
            memory[victim_word][victim_bit] = !memory[victim_word][victim_bit];
        if (moved && kind == COUPLING_IDEMPOTENT)
            memory[victim_word][victim_bit] = value;

        if (kind == STUCK_AT)
            memory[victim_word][victim_bit] = value;
    endtask

    // A destructive read gives the stored word and leaves the victim flipped
    function automatic logic [15:0] read(input logic [3:0] address);
        logic [15:0] word;

        if (selects_none(address))
            return {16{value}};
        word = memory[decoded(address)];
        if (kind == READ_DESTRUCTIVE && address == victim_word && word[victim_bit] == value)
            memory[victim_word][victim_bit] = !value;
        return word;
    endfunction

    always @(negedge CSB) begin
        cycles += 1;
        if (!WEB)
            write(A, D);
        else begin
            read_word = read(A);
            Q = 'x;
            delivered_cycle <= #(ACCESS) cycles;
        end
    end

    always @(delivered_cycle)
        if (delivered_cycle == cycles)
            Q = read_word;

endmodule
