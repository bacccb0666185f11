// Logic bench: sar_ctrl around the model's analog core, self-checking

`timescale 1ps / 1ps

module logic_tb;

    localparam time PERIOD = 125_000;
    localparam time HALF = PERIOD / 2;
    localparam real VREF = 1.2;
    localparam real LSB = 2.0 * VREF / 1024.0;
    localparam logic [9:0] MSB_TRIAL = 10'b10_0000_0000;

    real        vin;
    logic       clk;
    logic       rst_n;
    logic       en = 1'b1;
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

    noosar_analog analog (
        .vin     (vin),
        .clk     (clk),
        .smp_top (smp_top),
        .share   (share),
        .ns_clr  (ns_clr),
        .cmp_en  (cmp_en),
        .dac     (dac),
        .dcmp    (dcmp)
    );

    integer failures = 0;

    task automatic report(input string what);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime / 1000.0, what);
    endtask

    initial clk = 1'b0;
    always #(HALF) clk = ~clk;

    // Charge rules
    // A reset abandons the conversion and moves every line at once, so the rules are judged
    // with rst_n high. Each check waits 1 ps, which lets every edge of the same instant land.
    real top_on_at     = -1.0e12;
    real top_off_at    = -1.0e12;
    real share_off_at  = -1.0e12;
    real bottom_off_at = -1.0e12;
    real drive_off_at  = -1.0e12;

    always @(posedge smp_top) top_on_at = $realtime;
    always @(negedge smp_top) top_off_at = $realtime;
    always @(negedge share) share_off_at = $realtime;
    always @(negedge smp_bot) bottom_off_at = $realtime;
    always @(negedge drv_en) drive_off_at = $realtime;

    always @(posedge smp_top) begin
        real  at;
        logic running;
        at = $realtime;
        running = rst_n;
        #1;
        if (running)
            assert (!share && at - share_off_at >= PERIOD)
            else report($sformatf("top switches on %0.1f ns after the share (share %b)",
                                  (at - share_off_at) / 1000.0, share));
    end

    always @(posedge share) begin
        real  at;
        logic running;
        at = $realtime;
        running = rst_n;
        #1;
        if (running)
            assert (!smp_top && at - top_off_at >= PERIOD)
            else report($sformatf("share on %0.1f ns after the top switches (smp_top %b)",
                                  (at - top_off_at) / 1000.0, smp_top));
    end

    always @(dac or drv_en) begin
        real  at;
        logic running;
        at = $realtime;
        running = rst_n;
        #1;
        if (running)
            assert (!share && at - share_off_at >= HALF)
            else report($sformatf("bottom plates moved %0.1f ns after the share (share %b, dac %b, drv_en %b)",
                                  (at - share_off_at) / 1000.0, share, dac, drv_en));
    end

    always @(posedge drv_en) begin
        real  at;
        logic running;
        at = $realtime;
        running = rst_n;
        #1;
        if (running)
            assert (!smp_bot && at - bottom_off_at >= HALF)
            else report($sformatf("drivers on %0.1f ns after the bottom TGs (smp_bot %b)",
                                  (at - bottom_off_at) / 1000.0, smp_bot));
    end

    always @(posedge smp_bot) begin
        real  at;
        logic running;
        at = $realtime;
        running = rst_n;
        #1;
        if (running)
            assert (!drv_en && at - drive_off_at >= HALF)
            else report($sformatf("bottom TGs on %0.1f ns after the drivers (drv_en %b)",
                                  (at - drive_off_at) / 1000.0, drv_en));
    end

    // Valid and data
    // Sampled 1 ps after each rising edge. The first valid after a release comes on its 16th edge.
    integer     cycles_since_valid = 0;
    logic       last_valid = 1'b0;
    logic [9:0] last_data = 10'd0;

    always @(posedge clk) begin
        #1;
        if (!rst_n) begin
            cycles_since_valid = 0;
        end else begin
            cycles_since_valid++;
            if (valid === 1'b1) begin
                if (last_valid === 1'b1)
                    report("valid high for more than one cycle");
                else if (cycles_since_valid != 16)
                    report($sformatf("valid after %0d cycles", cycles_since_valid));
                cycles_since_valid = 0;
            end else if (valid !== 1'b0) begin
                report($sformatf("valid is %b", valid));
            end else if (cycles_since_valid > 16) begin
                report("no valid in 16 cycles");
                cycles_since_valid = 0;
            end
            if (data !== last_data && valid !== 1'b1)
                report($sformatf("data changed from %0d to %0d between valids", last_data, data));
        end
        last_valid = valid;
        last_data = data;
    end

    // ns_clr against ns_en and reset
    task automatic check_clear(input string when);
        if (ns_clr !== ~(rst_n & ns_en))
            report($sformatf("ns_clr %b with rst_n %b and ns_en %b %s", ns_clr, rst_n, ns_en, when));
        if (ns_clr === 1'b1 && analog.v_ns != 0.0)
            report($sformatf("C_NS at %g V while cleared %s", analog.v_ns, when));
    endtask

    always @(ns_en or rst_n) begin
        #1;
        check_clear("after a change of ns_en or rst_n");
    end

    always @(posedge clk) begin
        #1;
        check_clear("at a rising edge");
    end

    // Reset values
    task automatic check_reset(input string when);
        string wrong = "";
        if (smp_top !== 1'b1) wrong = {wrong, $sformatf(" smp_top %b", smp_top)};
        if (smp_bot !== 1'b1) wrong = {wrong, $sformatf(" smp_bot %b", smp_bot)};
        if (drv_en !== 1'b0) wrong = {wrong, $sformatf(" drv_en %b", drv_en)};
        if (dac !== MSB_TRIAL) wrong = {wrong, $sformatf(" dac %b", dac)};
        if (share !== 1'b0) wrong = {wrong, $sformatf(" share %b", share)};
        if (ns_clr !== 1'b1) wrong = {wrong, $sformatf(" ns_clr %b", ns_clr)};
        if (cmp_en !== 1'b0) wrong = {wrong, $sformatf(" cmp_en %b", cmp_en)};
        if (data !== 10'd0) wrong = {wrong, $sformatf(" data %b", data)};
        if (valid !== 1'b0) wrong = {wrong, $sformatf(" valid %b", valid)};
        if (analog.v_ns != 0.0) wrong = {wrong, $sformatf(" C_NS %g V", analog.v_ns)};
        if (wrong != "")
            report({"not in reset ", when, ":", wrong});
    endtask

    // Held for three cycles, checked after every edge, then released off an edge
    task automatic hold_reset(input string when);
        #1;
        check_reset(when);
        repeat (3) begin
            @(posedge clk);
            #1;
            check_reset(when);
            @(negedge clk);
            #1;
            check_reset(when);
        end
        #(PERIOD / 8);
        rst_n = 1'b1;
    endtask

    // Conversions
    // convert is called right after the previous valid, or while reset is held, so the level is
    // in place well before the sampling instant at the end of cycle 2.
    task automatic convert(input real level, output integer code);
        vin = (level - 512.0) * LSB;
        code = -1;
        for (int edge_count = 0; edge_count < 20 && code < 0; edge_count++) begin
            @(posedge clk);
            #1;
            if (valid === 1'b1) begin
                if ($isunknown(data))
                    report($sformatf("code %b converting %.2f", data, level));
                code = data;
            end
        end
        if (code < 0)
            report($sformatf("no valid within 20 cycles converting %.2f", level));
    endtask

    task automatic check_plain(input string what, input real level, input integer code);
        if (code != $floor(level))
            report($sformatf("%s: %.2f converts to %0d, expected %0d", what, level, code,
                             integer'($floor(level))));
    endtask

    // With a = b = 0.5 and g = 1 each decision sees the input shifted by half the previous
    // quantization error, which lies in (-1, 0] LSB, so a shaped code lies in (level - 1, level + 0.5).
    task automatic check_shaped(input string what, input real level, input integer code);
        if (!(code - level > -1.0 && code - level < 0.5))
            report($sformatf("%s: %.2f converts to %0d, outside (%.2f, %.2f)", what, level, code,
                             level - 1.0, level + 0.5));
    endtask

    // Levels in LSB, code 512 at zero input: both ends, the major carries and mid-scale
    real levels [] = '{0.0, 0.3, 1.7, 127.5, 255.9, 256.1, 383.9, 384.1, 511.9, 512.0, 512.1,
                       639.9, 640.1, 700.45, 767.9, 768.1, 895.5, 1022.4, 1023.7, 1023.99};

    // Above 1023.5 the shifted input passes the top code and C_NS keeps more than half an LSB,
    // so the shaped levels stop at 1023.4 and full scale is converted on its own.
    real shaped_levels [] = '{0.0, 0.3, 1.7, 127.5, 255.9, 256.1, 383.9, 384.1, 511.9, 512.0, 512.1,
                              639.9, 640.1, 700.45, 767.9, 768.1, 895.5, 1022.4, 1023.4};

    // Shaped pairs
    // Whatever C_NS holds, a first level at k + 0.5 leaves between -0.5 and -0.25 LSB on it,
    // so the second level at m + 0.85 converts to m + 1 with shaping and to m without.
    real pair_first []  = '{100.5, 700.5, 300.5};
    real pair_second [] = '{262.85, 511.85, 767.85};

    real drop_levels []  = '{300.5, 262.85, 700.5, 511.85, 255.9, 640.1};
    real raise_levels [] = '{640.1, 300.5, 262.85, 700.5, 511.85, 255.9};

    integer code;

    initial begin
        vin = 0.0;
        ns_en = 1'b0;
        rst_n = 1'b0;

        // Power-up reset
        #(2 * PERIOD + PERIOD / 4);
        hold_reset("at power-up");

        // Plain codes
        foreach (levels[i]) begin
            convert(levels[i], code);
            check_plain("plain", levels[i], code);
        end

        // Shaped codes
        ns_en = 1'b1;
        foreach (shaped_levels[i]) begin
            convert(shaped_levels[i], code);
            check_shaped("shaped", shaped_levels[i], code);
        end

        // Full scale with shaping
        // The top code clips the shifted input, and the next conversion may sit up to 0.75 LSB high.
        convert(1023.99, code);
        check_plain("shaped full scale", 1023.99, code);
        convert(511.9, code);
        if (!(code - 511.9 > -1.0 && code - 511.9 < 0.75))
            report($sformatf("after shaped full scale: 511.90 converts to %0d", code));
        foreach (pair_first[i]) begin
            convert(pair_first[i], code);
            check_shaped("shaped pair", pair_first[i], code);
            convert(pair_second[i], code);
            if (code != $floor(pair_second[i]) + 1)
                report($sformatf("shaped pair: %.2f after %.2f converts to %0d, expected %0d",
                                 pair_second[i], pair_first[i], code,
                                 integer'($floor(pair_second[i])) + 1));
        end

        // ns_en dropped during a share
        // The conversion in flight is judged on the shaped span, and from the third on the code is plain.
        fork
            begin
                @(posedge share);
                #(PERIOD / 4);
                ns_en = 1'b0;
            end
        join_none
        foreach (drop_levels[i]) begin
            convert(drop_levels[i], code);
            if (i < 2)
                check_shaped("ns_en dropped", drop_levels[i], code);
            else
                check_plain("ns_en dropped", drop_levels[i], code);
        end

        // ns_en raised during the decisions
        // The second and third conversions after the change form a pair, so the third must show the share.
        fork
            begin
                repeat (9) @(posedge clk);
                #(PERIOD / 4);
                ns_en = 1'b1;
            end
        join_none
        foreach (raise_levels[i]) begin
            convert(raise_levels[i], code);
            check_shaped("ns_en raised", raise_levels[i], code);
            if ((i == 2 || i == 4) && code != $floor(raise_levels[i]) + 1)
                report($sformatf("ns_en raised: %.2f after %.2f converts to %0d, expected %0d",
                                 raise_levels[i], raise_levels[i - 1], code,
                                 integer'($floor(raise_levels[i])) + 1));
        end

        // Reset during the decisions
        // C_NS holds a share at this point, so the first code after release shows whether it was cleared.
        repeat (10) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        vin = (998.15 - 512.0) * LSB;
        hold_reset("during the decisions");
        convert(998.15, code);
        check_plain("first conversion after a reset during the decisions", 998.15, code);

        // Reset during a share
        convert(300.5, code);
        @(posedge share);
        #(PERIOD / 8);
        rst_n = 1'b0;
        hold_reset("during a share");
        convert(25.15, code);
        check_plain("first conversion after a reset during a share", 25.15, code);
        convert(262.85, code);
        check_shaped("second conversion after a reset during a share", 262.85, code);

        $display("failures = %0d", failures);
        $finish;
    end

    // A stuck sequence ends the run with its count rather than hanging
    initial begin
        #(400 * 16 * PERIOD);
        report("timeout");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
