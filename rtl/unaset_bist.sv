`timescale 1ns / 1ps

// March C- self-test of the macro, driven through the host port's request interface so that every
// macro cycle gets the port's own CSB timing. A rising edge on start runs the six elements over the
// 16 words three times, with the solid backgrounds 0x0000 and 0xFFFF and with a checkerboard of
// 0x5555 and 0xAAAA by word, issuing one request a clock. Each read is compared when the port flags
// it with rvalid, three edges after its request, and the first mismatch is kept until the next run.
module unaset_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        req,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] wdata,
    input  logic [15:0] rdata,
    input  logic        rvalid,
    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic [3:0]  fail_address,
    output logic [15:0] fail_expected,
    output logic [15:0] fail_read
);

    // Reset synchronizer
    // The self-test leaves reset from a third stage, one clock after the port. Synthesis merges
    // flops that match, and two stages would put all of these flops on the port's own reset tree,
    // whose added buffers then let CSB fall before a reset that comes just ahead of the falling edge
    // has cleared the port's request.
    logic [2:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 3'b000;
        else        reset_sync <= {reset_sync[1:0], 1'b1};

    assign reset_n = reset_sync[2];

    // Sequence position
    typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} phase_t;

    phase_t     phase;
    logic       start_previous;
    logic [1:0] background;
    logic [2:0] element;
    logic [3:0] word;
    logic       second;
    logic [1:0] drain_count;

    // Current operation
    logic        two_ops;
    logic        op_write;
    logic        op_inverted;
    logic [3:0]  op_address;
    logic [15:0] op_data;
    logic [15:0] base;
    logic        odd_word;

    assign op_address = (element == 3'd3 || element == 3'd4) ? ~word : word;
    assign odd_word = op_address[0];

    always_comb begin
        two_ops = element != 3'd0 && element != 3'd5;
        op_write = element == 3'd0 || second;
        // Elements 2 and 4 read 1 and write 0, elements 1 and 3 read 0 and write 1
        op_inverted = (element == 3'd2 || element == 3'd4) ^ (op_write && element != 3'd0);
        case (background)
            2'd0:    base = 16'h0000;
            2'd1:    base = 16'hffff;
            default: base = odd_word ? 16'haaaa : 16'h5555;
        endcase
        op_data = op_inverted ? ~base : base;
    end

    // Sequencer
    logic last_op;

    assign last_op = (second || !two_ops) && word == 4'd15 && element == 3'd5 && background == 2'd2;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase          <= IDLE;
            start_previous <= 1'b0;
            background     <= '0;
            element        <= '0;
            word           <= '0;
            second         <= 1'b0;
            drain_count    <= '0;
            req            <= 1'b0;
            we             <= 1'b0;
            addr           <= '0;
            wdata          <= '0;
        end else begin
            start_previous <= start;
            req <= 1'b0;
            we  <= 1'b0;

            case (phase)
                IDLE, FINISHED:
                    if (start && !start_previous) begin
                        phase      <= RUN;
                        background <= '0;
                        element    <= '0;
                        word       <= '0;
                        second     <= 1'b0;
                    end

                RUN: begin
                    req   <= 1'b1;
                    we    <= op_write;
                    addr  <= op_address;
                    wdata <= op_data;

                    if (two_ops && !second)
                        second <= 1'b1;
                    else begin
                        second <= 1'b0;
                        word   <= word + 4'd1;
                        if (word == 4'd15) begin
                            if (element == 3'd5) begin
                                element    <= '0;
                                background <= background + 2'd1;
                            end else
                                element <= element + 3'd1;
                        end
                    end

                    if (last_op) begin
                        phase       <= DRAIN;
                        drain_count <= '0;
                    end
                end

                DRAIN: begin
                    drain_count <= drain_count + 2'd1;
                    if (drain_count == 2'd3)
                        phase <= FINISHED;
                end
            endcase
        end

    assign busy = phase == RUN || phase == DRAIN;
    assign done = phase == FINISHED;

    // Expected data behind the request
    // The port launches a request on the edge after req and registers Q with rvalid on the edge
    // after that, so the address and expected word follow the request through three stages.
    logic        check_request;
    logic        check_launched;
    logic        check_returned;
    logic [3:0]  address_request;
    logic [3:0]  address_launched;
    logic [3:0]  address_returned;
    logic [15:0] expected_request;
    logic [15:0] expected_launched;
    logic [15:0] expected_returned;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            check_request     <= 1'b0;
            check_launched    <= 1'b0;
            check_returned    <= 1'b0;
            address_request   <= '0;
            address_launched  <= '0;
            address_returned  <= '0;
            expected_request  <= '0;
            expected_launched <= '0;
            expected_returned <= '0;
        end else begin
            check_request     <= phase == RUN && !op_write;
            check_launched    <= check_request;
            check_returned    <= check_launched;
            address_request   <= op_address;
            address_launched  <= address_request;
            address_returned  <= address_launched;
            expected_request  <= op_data;
            expected_launched <= expected_request;
            expected_returned <= expected_launched;
        end

    // Result
    logic failed;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            failed        <= 1'b0;
            fail_address  <= '0;
            fail_expected <= '0;
            fail_read     <= '0;
        end else if (phase != RUN && phase != DRAIN && start && !start_previous) begin
            failed        <= 1'b0;
            fail_address  <= '0;
            fail_expected <= '0;
            fail_read     <= '0;
        end else if (check_returned && !failed && (!rvalid || rdata != expected_returned)) begin
            failed        <= 1'b1;
            fail_address  <= address_returned;
            fail_expected <= expected_returned;
            fail_read     <= rdata;
        end

    assign pass = done && !failed;

endmodule
