* LUZSUM COLUMN
* The logic view (sar_logic) is chosen by the deck that includes this file.
.subckt luzsum_column in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ clk rst_n vcm vrefp vrefn ibias code0 code1 code2 code3 code4 code5 valid vdda vddd vss

* PHASES
xphase clk win1 win2 rstw clock phi1 phi2 rstc rstcb rstf rstfb vdda vss phase_generator

* ARRAY
xmac in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ phi1 phi2 rstc rstcb rstf rstfb vcm sum vdda vss mac_core

* READOUT
* The CDAC's gain unit returns to the buffer's mirror node (see spice/cdac.sp).
xbuffer sum buffered buffered ibias vdda vss mirror buffer
xcdac buffered vcm vrefp vrefn track d0 d1 d2 d3 d4 d5 top replica vdda vss mirror cdac
xcomparator top replica clk_cmp en dec vdda vss comparator

* LOGIC
* The comparator is clocked through the logic (clk_cmp), so that in the layout its edges
* carry the same clock tree as the registers that drive the CDAC and take its decision.
xlogic clock rst_n dec win1 win2 track rstw en clk_cmp d0 d1 d2 d3 d4 d5
+ code0 code1 code2 code3 code4 code5 valid vddd vss sar_logic
.ends luzsum_column
