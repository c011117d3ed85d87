`timescale 1ns / 1ps

module cal_reset_tb;

    localparam int SETTLE = 2;
    localparam int TIMEOUT = 40;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              start = 1'b0;
    logic              hold_ack = 1'b0;
    logic              adc_valid = 1'b0;
    logic signed [13:0] adc_data = '0;
    logic [2:0]        gain = 3'd0;
    logic [2:0]        fine = 3'd0;
    logic              hold_req, busy, done, fail;
    logic [5:0]        trim;
    logic [2:0]        cal_gain;
    logic [2:0]        cal_fine;

    int errors = 0;
    int cycles = 0;
    bit checking = 1'b0;

    docent_cal #(.SETTLE_CONVERSIONS(SETTLE), .HOLD_TIMEOUT_CYCLES(TIMEOUT)) dut (.*);

    always #50 clk = ~clk;

    // a linear amplifier: 8.5 mV a code in 0.25 mV steps, offset -100 mV at mid-scale
    always @(posedge clk) begin
        cycles <= cycles + 1;
        adc_valid <= (cycles % 4 == 3);
        adc_data <= 14'(((int'(trim) - 32) * 34) - 400);
    end

    // every output, every falling edge, from the first reset on
    always @(negedge clk)
        if (checking && ^{hold_req, trim, cal_gain, cal_fine, busy, done, fail} === 1'bx) begin
            errors++;
            if (errors <= 5)
                $display("unknown output at %0t ns: hold_req %b trim %b cal_gain %b cal_fine %b busy %b done %b fail %b",
                         $time, hold_req, trim, cal_gain, cal_fine, busy, done, fail);
        end

    // the fine code reaches the amplifier only outside a search; cal_fine is registered, so it
    // falls one clock after busy rises
    logic was_busy = 1'b0;
    always @(negedge clk) begin
        if (checking && rst_n && busy && was_busy && cal_fine !== 3'd0) begin
            errors++;
            if (errors <= 5) $display("cal_fine %0d while busy at %0t ns", cal_fine, $time);
        end
        was_busy <= busy;
    end

    task automatic expect_state(string what, logic [5:0] want_trim, logic want_busy, logic want_done,
                                logic want_fail, logic want_hold);
        logic [2:0] want_fine;
        want_fine = (want_busy || !rst_n) ? 3'd0 : fine;
        if (trim !== want_trim || busy !== want_busy || done !== want_done || fail !== want_fail
            || hold_req !== want_hold || cal_fine !== want_fine) begin
            errors++;
            $display("%s: trim %0d busy %b done %b fail %b hold_req %b cal_fine %0d", what, trim, busy, done,
                     fail, hold_req, cal_fine);
        end
    endtask

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    initial begin
        rst_n = 1'b0;
        #1 checking = 1'b1;
        repeat (3) @(negedge clk);
        expect_state("in reset", 6'd32, 1'b0, 1'b0, 1'b0, 1'b0);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        expect_state("after reset", 6'd32, 1'b0, 1'b0, 1'b0, 1'b0);

        // no hold_ack: time-out
        pulse_start();
        repeat (TIMEOUT + 10) @(negedge clk);
        expect_state("after the time-out", 6'd32, 1'b0, 1'b0, 1'b1, 1'b0);

        // a whole search, the fine code changed on the way; Vod crosses zero near code 43.8
        fine = 3'd5;
        repeat (3) @(negedge clk);
        expect_state("fine code before the search", 6'd32, 1'b0, 1'b0, 1'b1, 1'b0);
        pulse_start();
        repeat (3) @(negedge clk);
        hold_ack = 1'b1;
        repeat (20) @(negedge clk);
        fine = 3'd2;
        wait (done === 1'b1);
        repeat (3) @(negedge clk);
        for (int code = 0; code < 8; code++) begin
            gain = 3'(code);
            repeat (3) @(negedge clk);
            expect_state($sformatf("gain %0d after the search", code), 6'd44, 1'b0, 1'b1, 1'b0, 1'b0);
        end
        for (int code = 0; code < 8; code++) begin
            fine = 3'(code);
            repeat (3) @(negedge clk);
            expect_state($sformatf("fine %0d after the search", code), 6'd44, 1'b0, 1'b1, 1'b0, 1'b0);
        end

        // reset in the middle of a search
        pulse_start();
        repeat (30) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        expect_state("reset mid-search", 6'd32, 1'b0, 1'b0, 1'b0, 1'b0);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);

        if (errors == 0) $display("cal_reset_tb PASS");
        else             $display("cal_reset_tb FAIL: %0d errors", errors);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("cal_reset_tb FAIL: no end after 2 ms");
        $finish;
    end

endmodule
