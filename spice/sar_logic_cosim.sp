* SAR LOGIC IN ICARUS
* d_cosim applies its delay once on the way in and once on the way out, so 0.45 ns
* gives at least the slow corner's 0.9 ns clock-to-output at every corner. A delay written
* in the Verilog instead ran Icarus ahead of ngspice, which then stepped back and
* stopped with time reversal errors.
.subckt sar_logic clk rst_n dec win1 win2 track rstw en clk_cmp d0 d1 d2 d3 d4 d5
+ code0 code1 code2 code3 code4 code5 valid vddd vss
* clk_cmp is the clock passed straight on, as in the RTL. In the layout both clk_cmp and
* the outputs carry the clock tree's latency, which the flow times; here neither does.
vclkcmp clk clk_cmp 0
aclk [clk rst_n dec] [dclk drst ddec] logic_in
alogic [dclk drst ddec] [dwin1 dwin2 dtrack drstw den dd0 dd1 dd2 dd3 dd4 dd5 dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dvalid] logic_core
aout [dwin1 dwin2 dtrack drstw den dd0 dd1 dd2 dd3 dd4 dd5 dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dvalid]
+ [win1 win2 track rstw en d0 d1 d2 d3 d4 d5 code0 code1 code2 code3 code4 code5 valid] logic_out
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)
.model logic_core d_cosim simulation="ivlng" delay=0.45n sim_args=["$ROOT/build/sar_logic.vvp"]
.ends sar_logic
