// sram16x16 user mode through the self-test

`timescale 1ns/1ps

module user_tb;

    localparam real PERIOD = 5.0;
    localparam real MARGIN = 0.2;

    reg         clk, rst_n, test, start;
    reg  [3:0]  addr;
    reg  [15:0] bit_in;
    reg         wr, rd;
    wire [15:0] bit_out;

    wire [3:0]  mem_addr;
    wire [15:0] mem_bit_in, mem_bit_out;
    wire        mem_wr, mem_rd;
    wire        done, fail;
    wire [3:0]  fail_addr, fail_bit;

    sram16x16_bist bist (
        .clk(clk), .rst_n(rst_n), .test(test), .start(start),
        .addr(addr), .bit_in(bit_in), .wr(wr), .rd(rd), .bit_out(bit_out),
        .mem_addr(mem_addr), .mem_bit_in(mem_bit_in), .mem_wr(mem_wr), .mem_rd(mem_rd),
        .mem_bit_out(mem_bit_out),
        .done(done), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit));

    sram16x16 memory (.addr(mem_addr), .bit_in(mem_bit_in), .wr(mem_wr), .rd(mem_rd), .bit_out(mem_bit_out));

    reg [15:0] expected [0:15];
    integer writes, reads, wrong_reads;

    function real later(input real first, input real second);
        later = first > second ? first : second;
    endfunction

    // Read access from the later of rd and addr, as the model defines it
    function real access();
        access = later(memory.T_RD_STROBE + memory.T_RD_GATE, memory.T_ADDR_BUF + memory.T_READ_DECODE)
                 + later(memory.T_RBL_RISE + memory.T_OUT_RISE, memory.T_RBL_FALL + memory.T_OUT_FALL);
    endfunction

    function [15:0] word_data(input [3:0] address, input invert);
        word_data = {address, ~address, address ^ 4'b0101, ~address ^ 4'b0011} ^ {16{invert}};
    endfunction

    // addr, bit_in and wr move together on both edges of wr. Between
    // operations the pins rest on the complement address and data.
    task write_word(input [3:0] address, input [15:0] data);
        begin
            addr = address;
            bit_in = data;
            wr = 1'b1;
            #(PERIOD);
            addr = ~address;
            bit_in = ~data;
            wr = 1'b0;
            #(PERIOD);
            expected[address] = data;
            writes = writes + 1;
        end
    endtask

    // addr and rd move together on both edges of rd
    task read_word(input [3:0] address);
        begin
            addr = address;
            rd = 1'b1;
            #(access() + MARGIN);
            reads = reads + 1;
            if (bit_out !== expected[address]) begin
                wrong_reads = wrong_reads + 1;
                $display("user: %0.3f ns: word %0d reads %b, expected %b", $realtime, address, bit_out, expected[address]);
            end
            #(PERIOD - access() - MARGIN);
            addr = ~address;
            rd = 1'b0;
            #(PERIOD);
        end
    endtask

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    initial begin : user
        integer pass, word;
        writes = 0;
        reads = 0;
        wrong_reads = 0;
        rst_n = 1'b0;
        test = 1'b0;
        start = 1'b0;
        addr = 4'd15;
        bit_in = 16'h0000;
        wr = 1'b0;
        rd = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        #(PERIOD);

        // each word's own data, then its inverse
        for (pass = 0; pass < 2; pass = pass + 1) begin
            for (word = 0; word < 16; word = word + 1)
                write_word(word, word_data(word, pass));
            for (word = 0; word < 16; word = word + 1)
                read_word(word);
        end

        $display("user: writes %0d reads %0d wrong_reads %0d", writes, reads, wrong_reads);
        $finish;
    end

endmodule
