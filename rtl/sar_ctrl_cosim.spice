* sar_ctrl in Icarus through d_cosim, with bridges at the kit's logic levels

.subckt sar_ctrl_cosim clk rst_n en ns_en dcmp smp_top smp_bot drv_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 share ns_clr cmp_en
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid

* inputs
abridge_in [clk rst_n en ns_en dcmp] [clk_d rst_n_d en_d ns_en_d dcmp_d] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* controller
* The output delay stands for a kit flop's clock-to-output time (about 0.3 ns).
acontrol [clk_d rst_n_d en_d ns_en_d dcmp_d]
+ [smp_top_d smp_bot_d drv_en_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  share_d ns_clr_d cmp_en_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=300p

* outputs
* Edges of 150 ps match a small kit cell, where XSPICE would default to 1 ns.
abridge_out
+ [smp_top_d smp_bot_d drv_en_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  share_d ns_clr_d cmp_en_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d]
+ [smp_top smp_bot drv_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+  share ns_clr cmp_en data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid]
+ level
.model level dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

.ends
