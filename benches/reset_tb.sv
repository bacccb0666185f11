// Reset test of sar_ctrl: output bits left unknown by reset and power-down
// It runs on the RTL (rtl/sar_ctrl.sv) and on the gate netlist build/rtl/sar_ctrl_hd.v with the
// kit's functional cell models, where a flop without reset really shows up as X.

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 125.0;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       ns_en;
    logic       dcmp;
    logic       smp_top;
    logic       smp_bot;
    logic       drv_en;
    logic [9:0] dac;
    logic       share;
    logic       ns_clr;
    logic       cmp_en;
    logic [9:0] data;
    logic       valid;

    sar_ctrl control (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .ns_en   (ns_en),
        .dcmp    (dcmp),
        .smp_top (smp_top),
        .smp_bot (smp_bot),
        .drv_en  (drv_en),
        .dac     (dac),
        .share   (share),
        .ns_clr  (ns_clr),
        .cmp_en  (cmp_en),
        .data    (data),
        .valid   (valid)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Decisions from a fixed-seed draw, changed just after each falling edge as the latch does
    integer seed = 7;
    always @(negedge clk) #2 dcmp = $random(seed) & 1;

    // Output bits, each counted once
    localparam int WIDTH = 27;
    logic [WIDTH-1:0] seen = '0;
    integer unknown_outputs = 0;

    function automatic string bit_name(input int index);
        string names [7] = '{"smp_top", "smp_bot", "drv_en", "share", "ns_clr", "cmp_en", "valid"};
        if (index < 7) return names[index];
        if (index < 17) return $sformatf("dac[%0d]", index - 7);
        return $sformatf("data[%0d]", index - 17);
    endfunction

    task automatic sample(input string when);
        logic [WIDTH-1:0] outputs;
        outputs = {data, dac, valid, cmp_en, ns_clr, share, drv_en, smp_bot, smp_top};
        for (int index = 0; index < WIDTH; index++)
            if ($isunknown(outputs[index]) && !seen[index]) begin
                seen[index] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %0.3f ns: %s is %b %s", $realtime, bit_name(index), outputs[index], when);
            end
    endtask

    // Sampled a quarter cycle after each edge, and an eighth after a reset edge, once the cells'
    // unit delays have settled
    task automatic sample_cycles(input int count, input string when);
        repeat (count) begin
            @(posedge clk);
            #(PERIOD / 4);
            sample(when);
            @(negedge clk);
            #(PERIOD / 4);
            sample(when);
        end
    endtask

    initial begin
        dcmp = 1'b0;
        ns_en = 1'b1;
        rst_n = 1'b1;
        en = 1'b1;

        // Powered up with the flops unknown and the clock running
        repeat (3) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(PERIOD / 8);
        sample("right after rst_n fell");
        sample_cycles(4, "while reset is held");

        // Released off an edge, then one whole conversion and a bit more
        #(PERIOD / 8);
        rst_n = 1'b1;
        #(PERIOD / 8);
        sample("right after release");
        sample_cycles(20, "after release");

        // Power-down off an edge, released inside a clock pulse, where the and2 passes a runt
        #(PERIOD / 8);
        en = 1'b0;
        #(PERIOD / 8);
        sample("right after en fell");
        sample_cycles(4, "in power-down");
        @(posedge clk);
        #(PERIOD / 8);
        en = 1'b1;
        #(PERIOD / 8);
        sample("right after en rose");
        sample_cycles(20, "after en rose");

        // Reset pulsed in power-down, en released in the low phase
        #(PERIOD / 8);
        en = 1'b0;
        sample_cycles(2, "in power-down");
        rst_n = 1'b0;
        sample_cycles(2, "in power-down and reset");
        rst_n = 1'b1;
        sample_cycles(2, "in power-down after a reset");
        #(PERIOD / 8);
        en = 1'b1;
        #(PERIOD / 8);
        sample("right after en rose");
        sample_cycles(20, "after en rose");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
