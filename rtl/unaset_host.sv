`timescale 1ns / 1ps

// Host port with the March C- self-test in front of its request interface. While the self-test is
// busy it owns the port, and requests from the SoC are ignored.
module unaset_host (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    output logic        rvalid,
    input  logic        bist_start,
    output logic        bist_busy,
    output logic        bist_done,
    output logic        bist_pass,
    output logic [3:0]  bist_fail_address,
    output logic [15:0] bist_fail_expected,
    output logic [15:0] bist_fail_read,
    output logic        csb,
    output logic        web,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q
);

    logic        bist_req;
    logic        bist_we;
    logic [3:0]  bist_addr;
    logic [15:0] bist_wdata;

    unaset_bist bist (
        .clk(clk), .rst_n(rst_n), .start(bist_start),
        .req(bist_req), .we(bist_we), .addr(bist_addr), .wdata(bist_wdata),
        .rdata(rdata), .rvalid(rvalid),
        .busy(bist_busy), .done(bist_done), .pass(bist_pass),
        .fail_address(bist_fail_address), .fail_expected(bist_fail_expected), .fail_read(bist_fail_read)
    );

    unaset_port port (
        .clk(clk), .rst_n(rst_n),
        .req(bist_busy ? bist_req : req),
        .we(bist_busy ? bist_we : we),
        .addr(bist_busy ? bist_addr : addr),
        .wdata(bist_busy ? bist_wdata : wdata),
        .rdata(rdata), .rvalid(rvalid),
        .csb(csb), .web(web), .a(a), .d(d), .q(q)
    );

endmodule
