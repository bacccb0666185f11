// Conversion control of noosar. A 4-bit counter steps through the 16 cycles of a
// conversion: cycles 0 to 2 sample, cycles 4 to 13 take one comparator decision each
// into the SAR register that drives the DAC, and cycle 14 shares the residue onto C_NS.
// The code reaches data with a one-cycle valid strobe at the start of cycle 15. The clock
// reaches the sequencer only through a kit clock gate that the synchronised en opens, and
// both en and rst_n assert the reset at once but release it on a clock edge.

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       ns_en,
    input  logic       dcmp,
    output logic       smp_top,
    output logic       smp_bot,
    output logic       drv_en,
    output logic [9:0] dac,
    output logic       share,
    output logic       ns_clr,
    output logic       cmp_en,
    output logic [9:0] data,
    output logic       valid
);

    localparam logic [9:0] MSB_TRIAL = 10'b10_0000_0000;

    logic [3:0] cycle;
    logic [3:0] cycle_next;
    logic       converting;
    logic       in_share_cycle;
    logic       in_last_cycle;
    logic       sample_hold;
    logic       share_armed;
    logic       drive_done;
    logic       enable_clock;
    logic       enable_meta;
    logic       enable_sync;
    logic       gated_clock;
    logic       reset_clear_n;
    logic       reset_meta;
    logic       reset_sync;
    logic       reset_n;

    assign cycle_next = cycle + 4'd1;

    // Enable synchroniser and clock gate
    // The and2 stops every clock edge while en is low, so nothing toggles in power-down. When
    // en rises inside a clock pulse the and2 passes a runt, which only the first flop of each
    // synchroniser can take, because the second flops are cleared until that instant.
    sky130_fd_sc_hd__and2_1 enable_and (
        .A (clk),
        .B (en),
        .X (enable_clock)
    );

    always_ff @(posedge enable_clock or negedge en) begin
        if (!en) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (enable_clock),
        .GATE (enable_sync),
        .GCLK (gated_clock)
    );

    // Reset synchroniser
    // It runs on the and2's clock, next to the enable synchroniser, so that both release
    // together and the gate opens on the first edge out of reset. Behind the gate it would
    // only start once the gate is open, two edges late.
    assign reset_clear_n = rst_n & en;

    always_ff @(posedge enable_clock or negedge reset_clear_n) begin
        if (!reset_clear_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    assign reset_n = reset_sync;

    // Sequencer and rising-edge controls
    // Reset parks the counter in cycle 15, so the first rising edge after reset is cycle 0.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            cycle          <= 4'd15;
            smp_top        <= 1'b1;
            cmp_en         <= 1'b0;
            converting     <= 1'b0;
            in_share_cycle <= 1'b0;
            in_last_cycle  <= 1'b0;
        end else begin
            cycle          <= cycle_next;
            smp_top        <= cycle_next <= 4'd2;
            cmp_en         <= cycle_next >= 4'd4 && cycle_next <= 4'd13;
            converting     <= cycle_next >= 4'd4;
            in_share_cycle <= cycle_next == 4'd14;
            in_last_cycle  <= cycle_next == 4'd15;
        end
    end

    // Falling-edge controls
    always_ff @(negedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            sample_hold <= 1'b1;
            share_armed <= 1'b0;
            drive_done  <= 1'b0;
        end else begin
            sample_hold <= smp_top;
            share_armed <= in_share_cycle && ns_en;
            drive_done  <= in_last_cycle;
        end
    end

    // Bottom TGs close and open half a cycle after the top switches, so top is already held
    // at VREF when the plates swing to the input. Drivers release half a cycle after the share
    // ends, holding the final code until then.
    assign smp_bot = sample_hold;
    assign share   = share_armed & in_share_cycle;
    assign drv_en  = converting & ~drive_done;
    assign ns_clr  = ~(reset_n & ns_en);

    // SAR register
    // The decision of cycle k (4 to 13) is registered at the rising edge that ends it
    // and belongs to bit 13 - k. A high dcmp means the trial was above the input.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            dac <= MSB_TRIAL;
        end else if (cycle_next == 4'd0) begin
            dac <= MSB_TRIAL;
        end else if (cmp_en) begin
            for (int bit_index = 0; bit_index < 10; bit_index++) begin
                if (bit_index == 13 - cycle)
                    dac[bit_index] <= ~dcmp;
                else if (bit_index == 12 - cycle)
                    dac[bit_index] <= 1'b1;
            end
        end
    end

    // Output register
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            data  <= 10'd0;
            valid <= 1'b0;
        end else begin
            valid <= cycle_next == 4'd15;
            if (cycle_next == 4'd15)
                data <= dac;
        end
    end

endmodule
