* Whole-circuit harness of the adc and shaping benches: core, logic, supplies, clock and reset.
* The deck that includes it drives inpsrc, innsrc and nsensrc.

.include $ROOT/cells/adc_core.spice
.include $ROOT/rtl/sar_ctrl_cosim.spice

.param lsb = {2*vref/1024}

* supplies, reference and mid-rail, the last two through 50 ohm
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 50
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 50

* 8 MHz clock with 1 ns edges, rising at 0
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clksrc clk 50

* reset released in the low phase of the clock
vrst rstsrc 0 pwl(0 0 190n 0 191n {vdd})
rrst rstsrc rst_n 50
vensrc ensrc 0 {vdd}
ren ensrc en 50

* input and ns_en through 50 ohm
rinp inpsrc vinp 50
rinn innsrc vinn 50
rnsen nsensrc ns_en 50

xcore vinp vinn vref vcm clk en smp_top smp_bot drv_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ share ns_clr cmp_en dcmp vdd 0 adc_core

xlogic clk rst_n en ns_en dcmp smp_top smp_bot drv_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 share ns_clr cmp_en
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sar_ctrl_cosim
