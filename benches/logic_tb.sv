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
    // A reset or power-down abandons the conversion and moves every line at once, so the rules
    // are judged with rst_n and en high. Each check waits 1 ps, which lets every edge of the
    // same instant land.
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
        running = rst_n & en;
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
        running = rst_n & en;
        #1;
        if (running)
            assert (!smp_top && at - top_off_at >= PERIOD)
            else report($sformatf("share on %0.1f ns after the top switches (smp_top %b)",
                                  (at - top_off_at) / 1000.0, smp_top));
    end

    always @(dac or drv_en or smp_bot) begin
        real  at;
        logic running;
        at = $realtime;
        running = rst_n & en;
        #1;
        if (running)
            assert (!share && at - share_off_at >= HALF)
            else report($sformatf("bottom plates moved %0.1f ns after the share (share %b, dac %b, drv_en %b, smp_bot %b)",
                                  (at - share_off_at) / 1000.0, share, dac, drv_en, smp_bot));
    end

    always @(posedge drv_en) begin
        real  at;
        logic running;
        at = $realtime;
        running = rst_n & en;
        #1;
        if (running)
            assert (!smp_bot && at - bottom_off_at >= HALF)
            else report($sformatf("drivers on %0.1f ns after the bottom TGs (smp_bot %b)",
                                  (at - bottom_off_at) / 1000.0, smp_bot));
    end

    // Bottom TGs follow the top switches by half a cycle each way, and never meet the drivers
    always @(posedge smp_bot) begin
        real  at;
        logic running;
        at = $realtime;
        running = rst_n & en;
        #1;
        if (running) begin
            assert (!drv_en && at - drive_off_at >= HALF)
            else report($sformatf("bottom TGs on %0.1f ns after the drivers (drv_en %b)",
                                  (at - drive_off_at) / 1000.0, drv_en));
            assert (smp_top && at - top_on_at == HALF)
            else report($sformatf("bottom TGs on %0.1f ns after the top switches (smp_top %b)",
                                  (at - top_on_at) / 1000.0, smp_top));
        end
    end

    always @(negedge smp_bot) begin
        real  at;
        logic running;
        at = $realtime;
        running = rst_n & en;
        #1;
        if (running)
            assert (!smp_top && at - top_off_at == HALF)
            else report($sformatf("bottom TGs off %0.1f ns after the top switches (smp_top %b)",
                                  (at - top_off_at) / 1000.0, smp_top));
    end

    // Conversion sequence
    // Sampled 1 ps after each rising edge. The top switches open at the rising edge of cycle 3,
    // and valid must follow exactly 12 edges later, at cycle 15, and at no other edge. A reset or
    // power-down forgets the conversion in flight, so any valid before the next sampling instant
    // belongs to a discarded conversion.
    integer     edges_since_sampling = -1;
    logic       last_smp_top = 1'b1;
    logic       last_running = 1'b0;
    logic [9:0] last_data = 10'd0;

    always @(posedge clk) begin
        logic running_at_edge;
        logic running;
        running_at_edge = rst_n & en;
        #1;
        running = running_at_edge & rst_n & en;
        if (!running) begin
            edges_since_sampling = -1;
            if (!running_at_edge && valid !== 1'b0)
                report($sformatf("valid %b in reset or power-down", valid));
        end else begin
            if (last_smp_top === 1'b1 && smp_top === 1'b0) begin
                if (edges_since_sampling >= 0 && edges_since_sampling != 15)
                    report($sformatf("sampling instant %0d cycles after the last one", edges_since_sampling + 1));
                edges_since_sampling = 0;
            end else if (edges_since_sampling >= 0) begin
                edges_since_sampling++;
            end
            if (edges_since_sampling == 12) begin
                if (valid !== 1'b1)
                    report($sformatf("valid %b 12 cycles after the sampling instant", valid));
            end else if (valid !== 1'b0) begin
                report(edges_since_sampling < 0 ? $sformatf("valid %b for a discarded conversion", valid)
                                                : $sformatf("valid %b %0d cycles after the sampling instant",
                                                            valid, edges_since_sampling));
            end
            if (last_running && data !== last_data && valid !== 1'b1)
                report($sformatf("data changed from %0d to %0d between valids", last_data, data));
        end
        last_smp_top = smp_top;
        last_running = running;
        last_data = data;
    end

    // A valid carries the whole code, which the SAR register still holds through cycle 15
    always @(valid or data) begin
        logic running;
        running = rst_n & en;
        #1;
        if (valid === 1'b1 && (data !== dac || !running))
            report($sformatf("valid with data %b, SAR register %b, rst_n %b, en %b", data, dac, rst_n, en));
    end

    // ns_clr against ns_en, reset and power-down
    // C_NS is cleared whenever any of the three pins is low, and free from the sampling instant
    // to the valid of every conversion with ns_en high.
    task automatic check_clear(input string when);
        if (!(rst_n && en && ns_en) && ns_clr !== 1'b1)
            report($sformatf("ns_clr %b with rst_n %b, en %b and ns_en %b %s", ns_clr, rst_n, en, ns_en, when));
        if (rst_n && en && ns_en && edges_since_sampling >= 0 && ns_clr !== 1'b0)
            report($sformatf("ns_clr %b during a conversion with shaping on %s", ns_clr, when));
        if (ns_clr === 1'b1 && analog.v_ns != 0.0)
            report($sformatf("C_NS at %g V while cleared %s", analog.v_ns, when));
    endtask

    always @(ns_en or rst_n or en) begin
        #1;
        check_clear("after a change of ns_en, rst_n or en");
    end

    always @(posedge clk) begin
        #2;
        check_clear("at a rising edge");
    end

    // No clock edge behind the and2 in power-down
    always @(posedge control.enable_clock or posedge control.gated_clock)
        if (en !== 1'b1)
            report($sformatf("clock edge in sar_ctrl with en %b", en));

    // Reset values
    // In the cycles between a release and the sampling instant every line keeps its reset value,
    // except ns_clr, which may fall once the synchronised reset has released.
    task automatic check_reset(input string when, input logic with_clear = 1'b1);
        string wrong = "";
        if (smp_top !== 1'b1) wrong = {wrong, $sformatf(" smp_top %b", smp_top)};
        if (smp_bot !== 1'b1) wrong = {wrong, $sformatf(" smp_bot %b", smp_bot)};
        if (drv_en !== 1'b0) wrong = {wrong, $sformatf(" drv_en %b", drv_en)};
        if (dac !== MSB_TRIAL) wrong = {wrong, $sformatf(" dac %b", dac)};
        if (share !== 1'b0) wrong = {wrong, $sformatf(" share %b", share)};
        if (with_clear && ns_clr !== 1'b1) wrong = {wrong, $sformatf(" ns_clr %b", ns_clr)};
        if (cmp_en !== 1'b0) wrong = {wrong, $sformatf(" cmp_en %b", cmp_en)};
        if (data !== 10'd0) wrong = {wrong, $sformatf(" data %b", data)};
        if (valid !== 1'b0) wrong = {wrong, $sformatf(" valid %b", valid)};
        if (analog.v_ns != 0.0) wrong = {wrong, $sformatf(" C_NS %g V", analog.v_ns)};
        if (wrong != "")
            report({"not in reset ", when, ":", wrong});
    endtask

    // Held for three cycles, checked after every edge
    task automatic hold_low(input string when);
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
    endtask

    // Release
    // The pin rises at an offset after a rising edge. The conversion must start on the third
    // rising edge after it, or on the fourth when the pin rises inside the first synchroniser
    // flop's setup window. When en rises inside a clock pulse, the and2 passes a runt that counts
    // as the first edge, and that runt may be missed, since the flop's clear lifts at that instant.
    localparam time SETUP_WINDOW = 500;

    event   released;
    string  release_label;
    integer release_edges;
    logic   release_late;

    task automatic release_pin(input string pin, input time offset, input string when);
        @(posedge clk);
        #(offset);
        release_label = $sformatf("%s at %0.3f ns after an edge %s", pin, offset / 1000.0, when);
        release_edges = 0;
        release_late = PERIOD - offset <= SETUP_WINDOW;
        if (pin == "en") begin
            if (clk === 1'b1) begin
                release_edges = 1;
                release_late = 1'b1;
            end
            en = 1'b1;
        end else begin
            rst_n = 1'b1;
        end
        -> released;
    endtask

    // The sampling instant is the first output event, three edges after the start
    always @(released) begin
        string  label;
        integer edges;
        logic   late;
        logic   dropped;
        integer latency;
        label = release_label;
        edges = release_edges;
        late = release_late;
        dropped = 1'b0;
        do begin
            @(posedge clk);
            edges++;
            #1;
            if (!(rst_n && en))
                dropped = 1'b1;
            else if (smp_top === 1'b1)
                check_reset({"before the first sampling instant after ", label}, 1'b0);
        end while (!dropped && smp_top === 1'b1 && edges < 12);
        if (!dropped) begin
            latency = edges - 3;
            $display("latency %s: conversion starts on edge %0d", label, latency);
            if (!(latency == 3 || (late && latency == 4)))
                report($sformatf("conversion starts on edge %0d after %s", latency, label));
        end
    end

    // Conversions
    // convert is called right after the previous valid, or right after a release, so the level
    // is in place well before the sampling instant at the end of cycle 2.
    task automatic convert(input real level, output integer code);
        vin = (level - 512.0) * LSB;
        code = -1;
        for (int edge_count = 0; edge_count < 24 && code < 0; edge_count++) begin
            @(posedge clk);
            #1;
            if (valid === 1'b1) begin
                if ($isunknown(data))
                    report($sformatf("code %b converting %.2f", data, level));
                code = data;
            end
        end
        if (code < 0)
            report($sformatf("no valid within 24 cycles converting %.2f", level));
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

    // Release offsets after a rising edge: early and late in the clock pulse, either side of the
    // falling edge, in the low phase and inside the setup window
    time  release_offsets [] = '{200, 20_000, 62_300, 62_700, 90_000, 124_700, 124_950};
    real  release_levels []  = '{998.15, 25.15, 262.85, 511.85, 767.85, 383.9, 640.1};

    // Times after cycle 0 at which en falls: every half cycle, then around the share and the valid
    // edge down to the picosecond
    time  drop_times [$];
    time  drop_times_share [] = '{29 * HALF - 1, 29 * HALF, 29 * HALF + 1, 29 * HALF + HALF / 2,
                                  30 * HALF - 1, 30 * HALF, 30 * HALF + 1};

    integer code;

    initial begin
        vin = 0.0;
        ns_en = 1'b0;
        rst_n = 1'b0;
        en = 1'b0;

        // Power-up, rst_n released in power-down
        #(2 * PERIOD + PERIOD / 4);
        hold_low("at power-up");
        rst_n = 1'b1;
        hold_low("in power-down");
        release_pin("en", HALF + PERIOD / 8, "at power-up");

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
        hold_low("during the decisions");
        release_pin("rst_n", HALF + PERIOD / 8, "during the decisions");
        convert(998.15, code);
        check_plain("first conversion after a reset during the decisions", 998.15, code);

        // Reset during a share
        convert(300.5, code);
        @(posedge share);
        #(PERIOD / 8);
        rst_n = 1'b0;
        hold_low("during a share");
        release_pin("rst_n", HALF + PERIOD / 8, "during a share");
        convert(25.15, code);
        check_plain("first conversion after a reset during a share", 25.15, code);
        convert(262.85, code);
        check_shaped("second conversion after a reset during a share", 262.85, code);

        // Release phases
        // Each release follows a shaped conversion at k + 0.5, whose share a missed clear would
        // carry into the first code.
        foreach (release_offsets[i]) begin
            convert(300.5, code);
            #(PERIOD / 3);
            rst_n = 1'b0;
            hold_low("before a release of rst_n");
            release_pin("rst_n", release_offsets[i], "");
            convert(release_levels[i], code);
            check_plain($sformatf("first conversion after rst_n rose %0.3f ns after an edge",
                                  release_offsets[i] / 1000.0), release_levels[i], code);

            convert(300.5, code);
            #(PERIOD / 3);
            en = 1'b0;
            hold_low("before a release of en");
            release_pin("en", release_offsets[i], "");
            convert(release_levels[i], code);
            check_plain($sformatf("first conversion after en rose %0.3f ns after an edge",
                                  release_offsets[i] / 1000.0), release_levels[i], code);
        end

        // rst_n pulsed in power-down
        // The synchronisers start together once en rises, so the latency stays at three edges.
        convert(300.5, code);
        en = 1'b0;
        hold_low("in power-down before a reset");
        rst_n = 1'b0;
        hold_low("in power-down and reset");
        rst_n = 1'b1;
        hold_low("in power-down after a reset");
        release_pin("en", 40_000, "after a reset in power-down");
        convert(262.85, code);
        check_plain("first conversion after a reset in power-down", 262.85, code);

        // en rising with rst_n still low
        convert(300.5, code);
        en = 1'b0;
        rst_n = 1'b0;
        hold_low("in power-down and reset");
        release_pin("en", 40_000, "with rst_n low");
        hold_low("in reset with en high");
        release_pin("rst_n", 100_000, "after en");
        convert(262.85, code);
        check_plain("first conversion after rst_n rose behind en", 262.85, code);

        // en dropped at every phase of a conversion
        // The conversion in flight follows one at k + 0.5, so its share and C_NS are never zero. It
        // must give no valid, C_NS must be cleared, and the first conversion after the release must
        // convert 262.85 to 262, where a share left behind would give 263. The valid edge and the
        // edges of the share are also hit 1 ps early, on time and 1 ps late.
        for (int half_cycle = 0; half_cycle < 32; half_cycle++)
            drop_times.push_back(half_cycle * HALF + HALF / 3);
        foreach (drop_times_share[i])
            drop_times.push_back(drop_times_share[i]);
        foreach (drop_times[i]) begin
            convert(300.5, code);
            vin = (700.5 - 512.0) * LSB;
            @(posedge clk);
            #(drop_times[i]);
            en = 1'b0;
            hold_low($sformatf("after en fell %0.3f ns into a conversion", drop_times[i] / 1000.0));
            release_pin("en", release_offsets[i % release_offsets.size()],
                        $sformatf("after en fell %0.3f ns into a conversion", drop_times[i] / 1000.0));
            convert(262.85, code);
            check_plain($sformatf("first conversion after en fell %0.3f ns into a conversion",
                                  drop_times[i] / 1000.0), 262.85, code);
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // A stuck sequence ends the run with its count rather than hanging
    initial begin
        #(800 * 16 * PERIOD);
        report("timeout");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
