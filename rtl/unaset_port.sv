`timescale 1ns / 1ps

// The host port turns one request per rising clock edge into one self-timed cycle of the macro.
// WEB, A and D are launched on the request edge and CSB falls half a period later, then rises
// again on the next rising edge, so the macro gets half a period of setup and of hold. Read data
// is taken from Q on that same rising edge and flagged by rvalid for one cycle.
module unaset_port (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    output logic        rvalid,
    output logic        csb,
    output logic        web,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q
);

    // Reset synchronizer
    // Requests are taken again from the third rising edge after rst_n rises
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Request edge
    logic launched;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            launched <= 1'b0;
            web      <= 1'b1;
            a        <= '0;
            d        <= '0;
        end else begin
            launched <= req;
            if (req) begin
                web <= !we;
                a   <= addr;
            end
            if (req && we)
                d <= wdata;
        end

    // Chip select
    // CSB is low while clk is low in the cycle after a request edge, so it falls at the falling
    // edge and rises at the next rising edge. It is one kit gate, CSB = NAND(!clk, launched), so
    // that synthesis cannot split it. launched moves only just after a rising edge, while clk
    // high holds CSB high, and clk falls only while launched is steady, so the two inputs never
    // move together. A reset clears launched and can only raise CSB. Assert rst_n only while the
    // port is idle, because a reset while CSB is low cuts the macro cycle short and can lose the
    // word being written.
    sg13g2_nand2b_2 csb_gate (.A_N(clk), .B(launched), .Y(csb));

    // Read data
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            rdata  <= '0;
            rvalid <= 1'b0;
        end else begin
            rvalid <= launched && web;
            if (launched && web)
                rdata <= q;
        end

endmodule
