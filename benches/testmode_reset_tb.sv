// Outputs of the test-mode logic after reset from an unknown start, for the RTL or a gate-level netlist

`timescale 1ns / 1ps

module testmode_reset_tb;

    localparam real TCK_HALF_NS = 500.0;
    localparam real CLK_HALF_NS = 8333.333;
    localparam real RESET_NS = 50000.0;

    // test_en is held high throughout, so both clocks pass their gates from the start and the release of rst_n
    // starts a count at once. A register that the clear misses is then clocked from X into the count and the shift.
    logic clk = 1'b0;
    logic tck = 1'b0;
    logic rst_n = 1'bx;
    logic test_en = 1'b1;
    wire  sdo;
    wire  sdo_valid;

    shuteye_testmode dut (
        .clk(clk), .tck(tck), .rst_n(rst_n), .test_en(test_en),
        .sdo(sdo), .sdo_valid(sdo_valid)
    );

    // Clocks, not aligned
    initial begin
        #137.219;
        forever #(TCK_HALF_NS) tck = ~tck;
    end

    initial begin
        #2911.457;
        forever #(CLK_HALF_NS) clk = ~clk;
    end

    // Unknown outputs once reset is asserted
    bit watching = 1'b0;
    int unknown_outputs = 0;
    int answers = 0;

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic sample();
        if (watching) begin
            if (!known(sdo)) unknown_outputs++;
            if (!known(sdo_valid)) unknown_outputs++;
        end
    endtask

    always @(negedge tck) sample();
    always @(posedge tck) #1 sample();
    always @(posedge clk) #1 sample();
    always @(sdo or sdo_valid) #0 sample();

    always @(posedge sdo_valid) if (watching) answers++;

    initial begin
        int value;
        value = 0;

        #(2000.0);
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        sample();
        #(RESET_NS);
        rst_n = 1'b1;

        // The count after release, about 1025 clk periods, then its 16 bits
        wait (sdo_valid === 1'b1 || $realtime > 30.0e6);
        if (sdo_valid === 1'b1) begin
            for (int i = 15; i >= 0; i--) begin
                @(negedge tck);
                value = {value[30:0], sdo === 1'b1};
            end
        end
        repeat (100) @(negedge tck);

        $display("done unknown_outputs %0d answers %0d value %0d time_ms %.3f",
                 unknown_outputs, answers, value, $realtime / 1.0e6);
        $finish(0);
    end

endmodule
