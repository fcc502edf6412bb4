// sram16x16 self-test reset

`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 5.0;

    reg         clk, rst_n, start;
    reg  [3:0]  addr;
    reg  [15:0] bit_in, mem_bit_out;
    reg         wr, rd;

    // One block with test low and one with test high, both from power-up
    wire [47:0] outputs [0:1];

    genvar mode;
    for (mode = 0; mode < 2; mode = mode + 1) begin : block
        wire [15:0] bit_out, mem_bit_in;
        wire [3:0]  mem_addr, fail_addr, fail_bit;
        wire        mem_wr, mem_rd, done, fail;

        sram16x16_bist bist (
            .clk(clk), .rst_n(rst_n), .test(mode == 1), .start(start),
            .addr(addr), .bit_in(bit_in), .wr(wr), .rd(rd), .bit_out(bit_out),
            .mem_addr(mem_addr), .mem_bit_in(mem_bit_in), .mem_wr(mem_wr), .mem_rd(mem_rd),
            .mem_bit_out(mem_bit_out),
            .done(done), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit));

        assign outputs[mode] = {bit_out, mem_addr, mem_bit_in, mem_wr, mem_rd, done, fail, fail_addr, fail_bit};
    end

    function integer unknown_bits(input [47:0] value);
        integer i;
        begin
            unknown_bits = 0;
            for (i = 0; i < 48; i = i + 1)
                if (value[i] !== 1'b0 && value[i] !== 1'b1)
                    unknown_bits = unknown_bits + 1;
        end
    endfunction

    // Count unknown output bits of both blocks under a label
    task count(input string stage);
        integer mode;
        for (mode = 0; mode < 2; mode = mode + 1)
            $display("reset: %0s test %0d unknown %0d of 48", stage, mode, unknown_bits(outputs[mode]));
    endtask

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    initial begin
        rst_n = 1'b1;
        start = 1'b0;
        addr = 4'b1010;
        bit_in = 16'h3c5a;
        wr = 1'b0;
        rd = 1'b0;
        mem_bit_out = 16'ha5c3;

        // Before reset the registers are unknown, which shows that the count sees them.
        #(1.0);
        count("before");

        rst_n = 1'b0;
        #(1.0);
        count("during");

        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        count("after");
        $finish;
    end

endmodule
