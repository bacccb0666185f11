// Real-number model of the noosar analog core, driven by sar_ctrl's own control lines.
// We keep the differential top residue r and V_NS in top-node volts. The input is sampled
// when the top switches open, each trial is kept or dropped on r + g (V_NS + c r) against
// the comparator's offset and a seeded noise draw, and the share at the end of cycle 14
// sets V_NS(n) = a r(n) + b V_NS(n-1) plus its kT/C, after one period of C_NS leakage.
// Parameters are plusargs, so the benches hand in each corner's block figures at run time.

`timescale 1ps / 1ps

module noosar_analog (
    input  real        vin,
    input  logic       clk,
    input  logic       smp_top,
    input  logic       share,
    input  logic       ns_clr,
    input  logic       cmp_en,
    input  logic [9:0] dac,
    output logic       dcmp
);

    // Block figures, ideal until a bench gives its own
    real vref       = 1.2;    // V
    real gamma      = 0.90;   // top-node attenuation of the DAC and input
    real a          = 0.5;    // share gain on r(n)
    real b          = 0.5;    // share gain on V_NS(n-1), the NTF zero
    real g          = 1.0;    // ns pair against main pair
    real coupling   = 0.0;    // residue seen on ns through the preamp's drains, per volt of r
    real leak       = 0.0;    // fraction of V_NS lost over one 2 us period
    real offset     = 0.0;    // comparator trip point at the top node, V
    real noise      = 0.0;    // comparator input noise at the top node, V rms
    real ktc_sample = 0.0;    // sampled input noise, V rms differential
    real ktc_share  = 0.0;    // noise left on C_NS by each share, V rms differential
    real weight [9:0];        // bit weights in LSB, 2^k when ideal
    real dac_offset = 0.0;    // DAC shift in LSB
    integer seed    = 1;

    real lsb;
    real sampled;
    real v_ns;

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("gamma=%f", gamma));
        void'($value$plusargs("a=%f", a));
        void'($value$plusargs("b=%f", b));
        void'($value$plusargs("g=%f", g));
        void'($value$plusargs("coupling=%f", coupling));
        void'($value$plusargs("leak=%f", leak));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("ktc_sample=%f", ktc_sample));
        void'($value$plusargs("ktc_share=%f", ktc_share));
        void'($value$plusargs("dac_offset=%f", dac_offset));
        void'($value$plusargs("seed=%d", seed));
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            real value;
            weight[bit_index] = 2.0 ** bit_index;
            if ($value$plusargs($sformatf("w%0d=%%f", bit_index), value))
                weight[bit_index] = value;
        end
        lsb = 2.0 * vref / 1024.0;
        sampled = 0.0;
        v_ns = 0.0;
        dcmp = 1'b0;
    end

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // DAC level of the present code, in LSB from mid-scale
    function automatic real dac_level(input logic [9:0] code);
        real level = dac_offset - 512.0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (code[bit_index])
                level += weight[bit_index];
        return level;
    endfunction

    function automatic real residue();
        return gamma * (dac_level(dac) * lsb - sampled);
    endfunction

    // Sampling instant
    always @(negedge smp_top)
        sampled = vin + ktc_sample * gauss();

    // Latch fires on the falling edge; high means the trial was above the input
    always @(negedge clk)
        if (cmp_en) begin
            real r;
            r = residue();
            dcmp <= r + g * (v_ns + coupling * r) > offset + noise * gauss();
        end

    // Share onto C_NS
    always @(negedge share)
        if (!ns_clr) begin
            v_ns = (1.0 - leak) * v_ns;
            v_ns = a * residue() + b * v_ns + ktc_share * gauss();
        end

    // Clear line holds C_NS at the mid-rail
    always @(ns_clr or v_ns)
        if (ns_clr)
            v_ns = 0.0;

endmodule

// sar_ctrl closing the loop around the model of the analog core
module noosar_model (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       ns_en,
    output logic [9:0] data,
    output logic       valid
);

    logic       smp_top;
    logic       smp_bot;
    logic       drv_en;
    logic [9:0] dac;
    logic       share;
    logic       ns_clr;
    logic       cmp_en;
    logic       dcmp;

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

endmodule
