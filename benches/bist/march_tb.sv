// sram16x16 self-test around the timed model

`timescale 1ns/1ps

module march_tb;

    localparam int WR_CYCLES = 1;
    localparam int RD_CYCLES = 2;
    localparam int OPERATIONS = 320;
    localparam int READS = 160;
    localparam int TIMEOUT = 4000;
    localparam real EPSILON = 0.001;

    real period;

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

    sram16x16_bist #(.WR_CYCLES(WR_CYCLES), .RD_CYCLES(RD_CYCLES)) bist (
        .clk(clk), .rst_n(rst_n), .test(test), .start(start),
        .addr(addr), .bit_in(bit_in), .wr(wr), .rd(rd), .bit_out(bit_out),
        .mem_addr(mem_addr), .mem_bit_in(mem_bit_in), .mem_wr(mem_wr), .mem_rd(mem_rd),
        .mem_bit_out(mem_bit_out),
        .done(done), .fail(fail), .fail_addr(fail_addr), .fail_bit(fail_bit));

    sram16x16 memory (.addr(mem_addr), .bit_in(mem_bit_in), .wr(mem_wr), .rd(mem_rd), .bit_out(mem_bit_out));

    // March C- as the pins must see it
    reg         plan_read [0:OPERATIONS-1];
    reg  [3:0]  plan_addr [0:OPERATIONS-1];
    reg  [15:0] plan_data [0:OPERATIONS-1];
    integer     planned;

    function [15:0] background(input board, input [3:0] address);
        background = board ? (address[0] ? 16'hAAAA : 16'h5555) : 16'h0000;
    endfunction

    task plan(input read, input [3:0] address, input value, input board);
        begin
            plan_read[planned] = read;
            plan_addr[planned] = address;
            plan_data[planned] = background(board, address) ^ {16{value}};
            planned = planned + 1;
        end
    endtask

    // Each element is a direction and up to two operations, as "u r0 w1"
    task plan_element(input string element, input board);
        integer step, address, i;
        begin
            for (step = 0; step < 16; step = step + 1) begin
                address = element[0] == "d" ? 15 - step : step;
                for (i = 2; i + 1 < element.len(); i = i + 3)
                    plan(element[i] == "r", address, element[i + 1] == "1", board);
            end
        end
    endtask

    initial begin : march
        integer board;
        planned = 0;
        for (board = 0; board < 2; board = board + 1) begin
            plan_element("u w0", board);
            plan_element("u r0 w1", board);
            plan_element("u r1 w0", board);
            plan_element("d r0 w1", board);
            plan_element("d r1 w0", board);
            plan_element("d r0", board);
        end
    end

    // Pin monitor
    integer sequence_errors, sample_errors, started, samples;
    integer current;
    real    addr_time, data_time, wr_rise_time, rd_rise_time, strobe_fall_time;

    task sequence_error(input string text);
        begin
            sequence_errors = sequence_errors + 1;
            if (sequence_errors <= 20)
                $display("monitor: %0.3f ns: %0s", $realtime, text);
        end
    endtask

    task begin_operation(input read);
        begin
            if (started >= OPERATIONS)
                sequence_error($sformatf("operation %0d is past the end of March C-", started));
            else begin
                if (plan_read[started] !== read)
                    sequence_error($sformatf("operation %0d is a %0s, expected a %0s", started,
                                             read ? "read" : "write", plan_read[started] ? "read" : "write"));
                if (mem_addr !== plan_addr[started])
                    sequence_error($sformatf("operation %0d at address %0d, expected %0d", started,
                                             mem_addr, plan_addr[started]));
                if (!read && mem_bit_in !== plan_data[started])
                    sequence_error($sformatf("operation %0d writes %h, expected %h", started,
                                             mem_bit_in, plan_data[started]));
            end
            if ($realtime - addr_time < period - EPSILON)
                sequence_error($sformatf("operation %0d: address set %0.3f ns ahead of the strobe", started,
                                         $realtime - addr_time));
            if (!read && $realtime - data_time < period - EPSILON)
                sequence_error($sformatf("operation %0d: data set %0.3f ns ahead of wr", started,
                                         $realtime - data_time));
            current = started;
            started = started + 1;
        end
    endtask

    task check_width(input string name, input real rise, input integer cycles);
        if ($realtime - rise < cycles * period - EPSILON || $realtime - rise > cycles * period + EPSILON)
            sequence_error($sformatf("operation %0d: %0s high for %0.3f ns, expected %0d periods",
                                     current, name, $realtime - rise, cycles));
    endtask

    initial begin
        sequence_errors = 0;
        sample_errors = 0;
        started = 0;
        samples = 0;
        current = 0;
        addr_time = -1.0e9;
        data_time = -1.0e9;
        wr_rise_time = -1.0e9;
        rd_rise_time = -1.0e9;
        strobe_fall_time = -1.0e9;
    end

    always @(mem_addr) begin
        if (mem_wr !== 1'b0 || mem_rd !== 1'b0)
            sequence_error($sformatf("address moved to %0d with a strobe high", mem_addr));
        else if ($realtime - strobe_fall_time < period - EPSILON)
            sequence_error($sformatf("address moved %0.3f ns after the strobe fell", $realtime - strobe_fall_time));
        addr_time = $realtime;
    end

    always @(mem_bit_in) begin
        if (mem_wr !== 1'b0)
            sequence_error("bit_in moved with wr high");
        data_time = $realtime;
    end

    always @(mem_wr) begin
        if (rst_n === 1'b1 && mem_wr !== 1'b0 && mem_wr !== 1'b1)
            sequence_error("wr is X or Z");
        else if (mem_wr === 1'b1) begin
            if (mem_rd !== 1'b0)
                sequence_error("wr rose with rd high");
            wr_rise_time = $realtime;
            begin_operation(1'b0);
        end else if (rst_n === 1'b1) begin
            check_width("wr", wr_rise_time, WR_CYCLES);
            strobe_fall_time = $realtime;
        end
    end

    always @(mem_rd) begin
        if (rst_n === 1'b1 && mem_rd !== 1'b0 && mem_rd !== 1'b1)
            sequence_error("rd is X or Z");
        else if (mem_rd === 1'b1) begin
            if (mem_wr !== 1'b0)
                sequence_error("rd rose with wr high");
            rd_rise_time = $realtime;
            begin_operation(1'b1);
        end else if (rst_n === 1'b1) begin
            check_width("rd", rd_rise_time, RD_CYCLES);
            strobe_fall_time = $realtime;
        end
    end

    // The self-test samples at the edge one period before rd falls.
    always @(posedge clk)
        if (mem_rd === 1'b1 && $realtime - rd_rise_time > (RD_CYCLES - 1) * period - EPSILON
                            && $realtime - rd_rise_time < (RD_CYCLES - 1) * period + EPSILON) begin
            samples = samples + 1;
            if (current < OPERATIONS && mem_bit_out !== plan_data[current]) begin
                sample_errors = sample_errors + 1;
                if (sample_errors <= 20)
                    $display("monitor: %0.3f ns: operation %0d reads %b at address %0d, expected %b",
                             $realtime, current, mem_bit_out, mem_addr, plan_data[current]);
            end
        end

    // Clock
    integer period_ps;

    initial begin
        if (!$value$plusargs("period_ps=%d", period_ps)) begin
            $display("march_tb: no +period_ps");
            $finish(1);
        end
        period = period_ps / 1000.0;
        clk = 1'b0;
        forever #(period / 2.0) clk = ~clk;
    end

    // Run
    real start_edge, done_time;
    integer waited;

    initial done_time = -1.0;

    always @(posedge done)
        if (done_time < 0.0)
            done_time = $realtime;

    initial begin
        rst_n = 1'b0;
        test = 1'b0;
        start = 1'b0;
        addr = 4'd0;
        bit_in = 16'h0000;
        wr = 1'b0;
        rd = 1'b0;
        #(0.0);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        test = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        start_edge = $realtime;
        @(negedge clk);
        start = 1'b0;

        waited = 0;
        while (done_time < 0.0 && waited < TIMEOUT) begin
            @(posedge clk);
            waited = waited + 1;
        end
        repeat (4) @(posedge clk);

        if (started < OPERATIONS)
            sequence_error($sformatf("%0d of %0d operations seen", started, OPERATIONS));
        if (samples != READS) begin
            sample_errors = sample_errors + (samples > READS ? samples - READS : READS - samples);
            $display("monitor: %0d of %0d reads sampled", samples, READS);
        end
        $display("march: done %0d fail %0d fail_addr %0d fail_bit %0d cycles %0d operations %0d samples %0d sample_errors %0d sequence_errors %0d",
                 done, fail, fail_addr, fail_bit, done_time < 0.0 ? 0 : $rtoi((done_time - start_edge) / period + 0.5),
                 started, samples, sample_errors, sequence_errors);
        $finish;
    end

endmodule
