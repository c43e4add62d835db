.subckt mac_core in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ phi1 phi2 rstc rstcb rstf rstfb vcm sum vdda vss
+ wcharge=0.84 wtransfer=0.84

* ROWS
xrow0 in0 w0 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow1 in1 w1 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow2 in2 w2 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow3 in3 w3 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow4 in4 w4 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow5 in5 w5 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow6 in6 w6 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow7 in7 w7 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow8 in8 w8 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow9 in9 w9 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow10 in10 w10 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow11 in11 w11 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow12 in12 w12 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow13 in13 w13 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow14 in14 w14 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}
xrow15 in15 w15 phi1 phi2 sum vdda vss mac_row wcharge={wcharge} wtransfer={wtransfer}

* SUMMING CAPACITOR
* Twenty units of the row capacitor, so the weight ratio holds over process and temperature.
xcsum0 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum1 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum2 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum3 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum4 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum5 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum6 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum7 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum8 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum9 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum10 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum11 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum12 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum13 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum14 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum15 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum16 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum17 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum18 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsum19 sum vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* COARSE RESET
xmrcn sum rstc vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 2.2 kOhm at ss_cold, returns 0.22 V within the conversion
xmrcp sum rstcb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrcdn sum rstcb sum vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ half-size dummy
xmrcdp sum rstc sum vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FINE RESET
xmrfn sum rstf vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ settles the coarse pedestal in the last 6 ns of phi1
xmrfp sum rstfb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrfdn sum rstfb sum vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ half-size dummy
xmrfdp sum rstf sum vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends mac_core

.subckt mac_row in w phi1 phi2 sum vdda vss wcharge=0.84 wtransfer=0.84

* GATING
xcharge_gate phi1 w charge_b vdda vss mac_nand
xcharge_inv charge_b charge vdda vss mac_inv
xtransfer_gate phi2 w transfer_b vdda vss mac_nand
xtransfer_inv transfer_b transfer vdda vss mac_inv

* CHARGE SWITCH
xmcn in charge x vss sky130_fd_pr__nfet_01v8_lvt w={wcharge} l=0.15 ad={0.29*wcharge} as={0.29*wcharge} pd={2*wcharge+0.58} ps={2*wcharge+0.58}   $ extracted core: lower worst-corner error than 1.5 um with the drawn row-node load
xmcp in charge_b x vdda sky130_fd_pr__pfet_01v8_lvt w={wcharge} l=0.35 ad={0.29*wcharge} as={0.29*wcharge} pd={2*wcharge+0.58} ps={2*wcharge+0.58}

* ROW CAPACITOR
* Bottom plate tied to vss. Sampling on the bottom plate would freeze its switch charge onto the shared top plate.
xcu x vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9   $ 100 fF

* TRANSFER SWITCH
xmtn x transfer sum vss sky130_fd_pr__nfet_01v8_lvt w={wtransfer} l=0.15 ad={0.29*wtransfer} as={0.29*wtransfer} pd={2*wtransfer+0.58} ps={2*wtransfer+0.58}   $ near minimum: its charge lands on the summing node
xmtp x transfer_b sum vdda sky130_fd_pr__pfet_01v8_lvt w={wtransfer} l=0.35 ad={0.29*wtransfer} as={0.29*wtransfer} pd={2*wtransfer+0.58} ps={2*wtransfer+0.58}
xmtdn sum transfer_b sum vss sky130_fd_pr__nfet_01v8_lvt w={wtransfer/2} l=0.15 ad={0.145*wtransfer} as={0.145*wtransfer} pd={wtransfer+0.58} ps={wtransfer+0.58}   $ half-size dummy
xmtdp sum transfer sum vdda sky130_fd_pr__pfet_01v8_lvt w={wtransfer/2} l=0.35 ad={0.145*wtransfer} as={0.145*wtransfer} pd={wtransfer+0.58} ps={wtransfer+0.58}
.ends mac_row

.subckt mac_nand a b y vdda vss
xmp1 y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp2 y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends mac_nand

.subckt mac_inv a y vdda vss
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends mac_inv
