// Test-mode counter of shuteye-clock
//
// Each rise of test_en starts one measurement. The clk domain holds a gate open for 1024 rising clk edges, and the
// tck domain counts tester clock edges while its synchronised copy of the gate is high, then shifts the 16-bit count
// out on sdo, MSB first, with sdo_valid high for 16 tck cycles. A count that saturates, or a gate that has not opened
// within 65535 tck cycles, is sent as 65535. rst_n or test_en low stops both clocks and clears both domains at once.

`timescale 1ns / 1ps

module shuteye_testmode (
    input  logic clk,
    input  logic tck,
    input  logic rst_n,
    input  logic test_en,
    output logic sdo,
    output logic sdo_valid
);

    localparam logic [9:0]  LAST_PERIOD = 10'd1023;
    localparam logic [15:0] FULL = 16'hffff;

    logic enable;
    logic clk_gated;
    logic tck_gated;

    assign enable = rst_n & test_en;

    // Clock gates
    // The kit's latch-based gate holds its enable while the clock is high, so test_en falling in a high phase
    // cannot shorten a pulse as a plain AND would. We instantiate it because synthesis maps an AND of clock and
    // enable to an ordinary gate. The platform lists sg13g2_lgcp_1 as dont-use, which keeps the tools from
    // inserting or resizing it but not from keeping these instances.
    sg13g2_lgcp_1 clk_gate (.CLK(clk), .GATE(enable), .GCLK(clk_gated));
    sg13g2_lgcp_1 tck_gate (.CLK(tck), .GATE(enable), .GCLK(tck_gated));

    // Gate, clk domain
    logic       gate;
    logic       gate_done;
    logic [9:0] periods;

    // enable is released with no reset synchroniser, so test_en rising close to a clk edge can break recovery here,
    // and the latch in clk_gate can pass a short pulse at the same moment. Of the registers below only gate leaves
    // its cleared value on the first edge, so only gate can go metastable. It has a whole clk period to settle
    // before periods and gate_done use it, and tck reads it through two flops. A register added here that changes
    // on the first edge after release needs a reset synchroniser.
    always_ff @(posedge clk_gated or negedge enable) begin
        if (!enable) begin
            gate      <= 1'b0;
            gate_done <= 1'b0;
            periods   <= '0;
        end else if (gate) begin
            periods <= periods + 10'd1;
            if (periods == LAST_PERIOD) begin
                gate      <= 1'b0;
                gate_done <= 1'b1;
            end
        end else if (!gate_done) begin
            gate <= 1'b1;
        end
    end

    // Gate synchroniser, tck domain
    logic gate_meta;
    logic gate_sync;

    always_ff @(posedge tck_gated or negedge enable) begin
        if (!enable) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
        end
    end

    // Count and shift
    typedef enum logic [1:0] {WAIT, COUNT, SHIFT, DONE} state_t;

    state_t      state;
    logic [15:0] count;
    logic [3:0]  bit_index;

    // In WAIT, count holds the tck cycles since release for the time-out. Only count[0] leaves its cleared value
    // on the first tck edge after release, and it has a whole tck period to settle.
    //
    // The count is shifted out of its own register through the sdo flop. sdo and sdo_valid change just after a
    // rising edge of tck (clock-to-output of a flop behind the clock gate), so a tester samples them on the falling
    // edge that follows.
    always_ff @(posedge tck_gated or negedge enable) begin
        if (!enable) begin
            state     <= WAIT;
            count     <= '0;
            bit_index <= '0;
            sdo       <= 1'b0;
            sdo_valid <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (gate_sync) begin
                        state <= COUNT;
                        count <= 16'd1;
                    end else if (count == FULL - 16'd1) begin
                        state     <= SHIFT;
                        count     <= {FULL[14:0], 1'b0};
                        sdo       <= 1'b1;
                        sdo_valid <= 1'b1;
                    end else begin
                        count <= count + 16'd1;
                    end
                end
                COUNT: begin
                    if (!gate_sync || count == FULL) begin
                        state     <= SHIFT;
                        count     <= {count[14:0], 1'b0};
                        sdo       <= count[15];
                        sdo_valid <= 1'b1;
                    end else begin
                        count <= count + 16'd1;
                    end
                end
                SHIFT: begin
                    count     <= {count[14:0], 1'b0};
                    bit_index <= bit_index + 4'd1;
                    if (bit_index == 4'd15) begin
                        state     <= DONE;
                        sdo       <= 1'b0;
                        sdo_valid <= 1'b0;
                    end else begin
                        sdo <= count[15];
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
