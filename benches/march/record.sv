// March C- record at the macro's pins

`timescale 1ns/1ps

module march_record;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test = 1'b0;
    logic        start = 1'b0;

    wire  [3:0]  mem_addr;
    wire  [15:0] mem_bit_in;
    wire         mem_wr, mem_rd;
    wire  [15:0] mem_bit_out;
    wire  [15:0] bit_out;
    wire         done, fail;
    wire  [3:0]  fail_addr, fail_bit;

    sram16x16_bist bist (
        .clk(clk), .rst_n(rst_n), .test(test), .start(start),
        .addr(4'd0), .bit_in(16'h0000), .wr(1'b0), .rd(1'b0), .bit_out(bit_out),
        .mem_addr(mem_addr), .mem_bit_in(mem_bit_in), .mem_wr(mem_wr), .mem_rd(mem_rd),
        .mem_bit_out(mem_bit_out),
        .done(done), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit)
    );

    sram16x16 mem (.addr(mem_addr), .bit_in(mem_bit_in), .wr(mem_wr), .rd(mem_rd), .bit_out(mem_bit_out));

    real    period;
    string  path;
    integer record;
    integer samples = 0;
    logic   recording = 1'b0;
    real    start_time, done_time;

    // clock from the plusarg
    initial begin
        if (!$value$plusargs("period=%f", period) || period <= 0.0) begin
            $display("record: give the clock period in ns as +period=P");
            $fatal(1);
        end
        forever #(period / 2.0) clk = !clk;
    end

    // Input changes, printed once the time step has settled. Two changes at
    // one time can print two lines, and the later one stands.
    always @(mem_addr or mem_bit_in or mem_wr or mem_rd)
        if (recording)
            $fstrobe(record, "input %0.3f %h %h %b %b", $realtime, mem_addr, mem_bit_in, mem_wr, mem_rd);

    // Sampling edges, with the address and the word that the self-test
    // compares bit_out against. The flops update after this block reads
    // them, so the values are those of the edge.
    always @(posedge clk)
        if (recording && bist.sample) begin
            $fdisplay(record, "sample %0.3f %h %h", $realtime, bist.test_addr, bist.test_data);
            samples = samples + 1;
        end

    initial begin
        if (!$value$plusargs("record=%s", path)) begin
            $display("record: give the output file as +record=PATH");
            $fatal(1);
        end
        record = $fopen(path, "w");
        if (record == 0) begin
            $display("record: cannot write %s", path);
            $fatal(1);
        end

        // reset, then test mode and a start pulse between edges
        test = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        $fdisplay(record, "period %0.3f", period);
        start_time = $realtime;
        $fdisplay(record, "start %0.3f", start_time);
        recording = 1'b1;
        $fstrobe(record, "input %0.3f %h %h %b %b", $realtime, mem_addr, mem_bit_in, mem_wr, mem_rd);
        @(negedge clk);
        start = 1'b0;
    end

    // Close the record a period after done, so that the strobe's fall on
    // done's own edge is in it ahead of the done line.
    initial begin
        @(posedge done);
        done_time = $realtime;
        @(negedge clk);
        recording = 1'b0;
        $fdisplay(record, "done %0.3f", done_time);
        $fclose(record);
        $display("record: %0d samples, %0.0f periods from start to done, fail %b",
                 samples, (done_time - start_time) / period, fail);
        if (fail) begin
            $display("record: the self-test failed on the clean model at word %0d, bit %0d", fail_addr, fail_bit);
            $fatal(1);
        end
        $finish;
    end

    initial begin
        #(1.0e6);
        $display("record: no done within 1 ms");
        $fatal(1);
    end

endmodule
