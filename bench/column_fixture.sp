* SUPPLIES
* Each deck drives vdda_supply: directly, or through the ripple bench's square wave.
rdda vdda_supply vdda 1
vddd vddd_source 0 {vddd}
rddd vddd_source vddd 1

* REFERENCES
vcm vcm_source 0 1.0
rcm vcm_source vcm 100
vrefp vrefp_source 0 1.25
rrefp vrefp_source vrefp 100
vrefn vrefn_source 0 0.75
rrefn vrefn_source vrefn 100

* CLOCK, RESET AND BIAS
* The times come from the stimulus, written by luzsum.directed.
vclk clk_source 0 pulse(0 {vddd} {clock_start} {clock_edge} {clock_edge} 3.025n 6.25n)
rclk clk_source clk 50
vreset rst_n 0 pwl(0 0 {reset_release} 0 {reset_release+reset_edge} {vddd})
ibias 0 ibias 10u
rbias ibias 0 1meg

* COLUMN
xcolumn in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ clk rst_n vcm vrefp vrefn ibias code0 code1 code2 code3 code4 code5 valid vdda vddd 0 luzsum_column

* OUTPUT LOADS
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cvalid valid 0 5f
