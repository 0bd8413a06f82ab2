// Self-checking testbench of the test-mode logic around a trimmed clock

`timescale 1ns / 1ps

module testmode_tb;

    localparam real TCK_HALF_NS = 500.0;
    localparam real PERIODS = 1024.0;
    localparam real TCK_HZ = 1.0e6;
    localparam real SETTLE_NS = 1.0e6;
    localparam int  ANSWER_CYCLES = 70000;
    localparam int  TIMEOUT_CYCLES = 65535;

    logic clk = 1'b0;
    logic tck = 1'b0;
    logic rst_n = 1'bx;
    logic test_en = 1'bx;
    wire  sdo;
    wire  sdo_valid;

    shuteye_testmode dut (
        .clk(clk), .tck(tck), .rst_n(rst_n), .test_en(test_en),
        .sdo(sdo), .sdo_valid(sdo_valid)
    );

    // Settings from the driver
    string table_path;
    int    second_code;
    int    third_code;
    real   slow_hz;
    real   fast_hz;
    real   stall_hz;
    int    seed;
    real   table_hz [0:31];

    int checks = 0;
    int failures = 0;
    bit configured = 1'b0;

    // Icarus 13 gives $isunknown of a concatenation of nets as 1, so each bit is tested alone
    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic check(input bit ok, input string name, input string detail);
        checks++;
        if (ok) begin
            $display("check pass %s %s", name, detail);
        end else begin
            failures++;
            $display("check FAIL %s %s", name, detail);
        end
    endtask

    // Tester clock, 1 MHz from a random phase
    initial begin
        wait (configured);
        #(draw(1000000) / 1000.0);
        forever #(TCK_HALF_NS) tck = ~tck;
    end

    // Oscillator, 0 Hz holds clk where it is
    real clk_hz = 0.0;

    initial begin
        forever begin
            if (clk_hz > 0.0) begin
                #(0.5e9 / clk_hz);
                if (clk_hz > 0.0) clk = ~clk;
            end else begin
                #100;
            end
        end
    end

    // Answers seen since the last rise of test_en
    int      answers = 0;
    realtime enable_time;
    realtime valid_time;

    always @(posedge test_en) begin
        answers = 0;
        enable_time = $realtime;
    end

    always @(posedge sdo_valid) begin
        valid_time = $realtime;
        answers++;
        if (!(test_en && rst_n)) check(0, "quiet_when_off", $sformatf("sdo_valid rose at %.0f ns", $realtime));
        if (answers > 1) check(0, "one_answer", $sformatf("answer %0d for one rise of test_en at %.0f ns", answers, $realtime));
    end

    // sdo stays low outside a shift, and neither output is ever unknown
    int sdo_errors = 0;

    always @(negedge tck) begin
        if (sdo_valid !== 1'b1 && sdo !== 1'b0) sdo_errors++;
        else if (!known(sdo) || !known(sdo_valid)) sdo_errors++;
    end

    // Tester side
    task automatic settle_code(input int code);
        clk_hz = table_hz[code];
        #(SETTLE_NS);
    endtask

    task automatic raise_enable();
        real clk_period_ns;
        clk_period_ns = clk_hz > 0.0 ? 1.0e9 / clk_hz : 50000.0;
        #(clk_period_ns * draw(1000) / 1000.0);
        test_en = 1'b1;
    endtask

    task automatic drop_enable(input string name);
        test_en = 1'b0;
        #1;
        check(sdo_valid === 1'b0 && sdo === 1'b0, {name, "_cleared"},
              $sformatf("sdo_valid %b sdo %b 1 ns after test_en fell", sdo_valid, sdo));
    endtask

    // Waits for sdo_valid, then samples 16 bits on falling tck edges
    task automatic receive(input string name, output int value, output bit ok);
        int cycles;
        logic [15:0] word;
        cycles = 0;
        ok = 1'b1;
        while (sdo_valid !== 1'b1 && cycles < ANSWER_CYCLES) begin
            @(negedge tck);
            cycles++;
        end
        if (sdo_valid !== 1'b1) begin
            check(0, {name, "_answer"}, $sformatf("no sdo_valid within %0d tck cycles", ANSWER_CYCLES));
            ok = 1'b0;
            value = -1;
            return;
        end
        for (int i = 15; i >= 0; i--) begin
            if (sdo_valid !== 1'b1 || !known(sdo)) ok = 1'b0;
            word[i] = sdo;
            @(negedge tck);
        end
        if (!ok) check(0, {name, "_frame"}, "sdo_valid fell or sdo was unknown inside the 16 bits");
        check(sdo_valid === 1'b0, {name, "_end"}, $sformatf("sdo_valid %b after 16 bits", sdo_valid));
        value = word;
    endtask

    // One count with the clock at hz, judged against 1024 periods of tck
    task automatic count_at(input string name, input int code, input real hz);
        int value;
        bit ok;
        real expected;
        real delay_periods;
        expected = PERIODS * TCK_HZ / hz;
        raise_enable();
        receive(name, value, ok);
        if (ok) begin
            check(value >= expected - 1.0 && value <= expected + 1.0, name,
                  $sformatf("count %0d expected %.3f at %.3f Hz", value, expected, hz));
            $display("count %s code %0d value %0d expected %.3f", name, code, value, expected);

            // The gate opens at the first clk edge after test_en and tck needs up to four of its cycles
            delay_periods = (valid_time - enable_time) * hz / 1.0e9;
            check(delay_periods >= PERIODS && delay_periods <= PERIODS + 1.0 + 4.0 * hz / TCK_HZ,
                  {name, "_latency"}, $sformatf("sdo_valid %.3f clk periods after test_en", delay_periods));
        end
        repeat (20) @(negedge tck);
        drop_enable(name);
    endtask

    task automatic saturated(input string name);
        int value;
        bit ok;
        raise_enable();
        receive(name, value, ok);
        if (ok) check(value == 65535, name, $sformatf("count %0d expected 65535", value));
        repeat (20) @(negedge tck);
        drop_enable(name);
    endtask

    initial begin
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
        if (!$value$plusargs("second=%d", second_code)) $fatal(1, "no +second");
        if (!$value$plusargs("third=%d", third_code)) $fatal(1, "no +third");
        if (!$value$plusargs("slow=%f", slow_hz)) $fatal(1, "no +slow");
        if (!$value$plusargs("fast=%f", fast_hz)) $fatal(1, "no +fast");
        if (!$value$plusargs("stall=%f", stall_hz)) $fatal(1, "no +stall");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed");
        begin
            int file;
            file = $fopen(table_path, "r");
            if (file == 0) $fatal(1, "cannot open %s", table_path);
            for (int code = 0; code < 32; code++) begin
                if ($fscanf(file, "%f", table_hz[code]) != 1) $fatal(1, "table line %0d unreadable", code);
            end
            $fclose(file);
        end

        // Power-up
        configured = 1'b1;
        #10;
        rst_n = 1'b0;
        test_en = 1'b0;
        settle_code(16);
        rst_n = 1'b1;
        #(10000.0);

        // Trim procedure, codes changed only while test_en is low
        count_at("trim_first", 16, table_hz[16]);
        settle_code(second_code);
        count_at("trim_second", second_code, table_hz[second_code]);
        settle_code(third_code);
        count_at("trim_third", third_code, table_hz[third_code]);

        // Exactly 32.768 kHz
        clk_hz = 32768.0;
        #(SETTLE_NS);
        count_at("nominal", -1, 32768.0);

        // Ends of the trim range, then past them by the corners' spread
        settle_code(0);
        count_at("code_0", 0, table_hz[0]);
        settle_code(31);
        count_at("code_31", 31, table_hz[31]);
        clk_hz = slow_hz;
        #(SETTLE_NS);
        count_at("slow_corner", -1, slow_hz);
        clk_hz = fast_hz;
        #(SETTLE_NS);
        count_at("fast_corner", -1, fast_hz);

        // Stopped clock, held high, answers on the time-out
        wait (clk === 1'b1);
        clk_hz = 0.0;
        #(SETTLE_NS);
        saturated("stopped");
        check(valid_time - enable_time <= TIMEOUT_CYCLES * 2.0 * TCK_HALF_NS, "stopped_in_time",
              $sformatf("sdo_valid %.0f tck cycles after test_en", (valid_time - enable_time) / (2.0 * TCK_HALF_NS)));

        // Clock too slow for 16 bits
        clk_hz = stall_hz;
        #(SETTLE_NS);
        saturated("too_slow");

        // Abort in the middle of a count, then a full count
        settle_code(16);
        raise_enable();
        #(10.0e6);
        check(sdo_valid === 1'b0, "abort_count_quiet", "sdo_valid before the gate closed");
        drop_enable("abort_count");
        #(SETTLE_NS);
        count_at("after_count_abort", 16, table_hz[16]);

        // Abort in the middle of the shift, then a count at another code. We drop test_en while sdo shows a 1,
        // so a shift register that the abort does not clear leaves sdo high outside a shift.
        raise_enable();
        wait (sdo_valid === 1'b1);
        repeat (4) @(negedge tck);
        while (sdo !== 1'b1 && sdo_valid === 1'b1) @(negedge tck);
        check(sdo_valid === 1'b1, "abort_shift_mid", "no 1 among bits 11 to 0 before the shift ended");
        drop_enable("abort_shift");
        settle_code(31);
        count_at("after_shift_abort", 31, table_hz[31]);

        // Reset in the middle of a count; its release starts a new count
        settle_code(0);
        raise_enable();
        #(10.0e6);
        rst_n = 1'b0;
        #1;
        check(sdo_valid === 1'b0 && sdo === 1'b0, "reset_cleared",
              $sformatf("sdo_valid %b sdo %b 1 ns after rst_n fell", sdo_valid, sdo));
        #(5000.0 + draw(1000));
        rst_n = 1'b1;
        begin
            int value;
            bit ok;
            real expected;
            expected = PERIODS * TCK_HZ / table_hz[0];
            receive("after_reset", value, ok);
            if (ok) check(value >= expected - 1.0 && value <= expected + 1.0, "after_reset",
                          $sformatf("count %0d expected %.3f", value, expected));
            check(answers == 1, "after_reset_once", $sformatf("%0d answers since test_en rose", answers));
        end
        repeat (20) @(negedge tck);
        drop_enable("after_reset");

        check(sdo_errors == 0, "sdo_quiet", $sformatf("%0d falling tck edges with sdo high outside a shift or unknown", sdo_errors));
        $display("done checks %0d failures %0d time_ms %.3f", checks, failures, $realtime / 1.0e6);
        $finish(0);
    end

endmodule
