.subckt cdac vin vcm vrefp vrefn track d0 d1 d2 d3 d4 d5 top rep vdda vss ret

* BIT SLICE
* One binary weight of k unit capacitors with its three-way bottom-plate
* switch. Switches scale with k so every bit has the same time constant, and
* the gate drivers scale with s.
.subckt cdac_bit top vin vrefp vrefn bot_on bot_on_b d vdda vss k=1 s=1 boost=1

* select logic
xmdn d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={s}   $ small, only drives the select gates
xmdp d_b d vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={s}   $ twice the nfet for balanced edges

xmpn1 selp bot_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={s}   $ parallel pulldown, as the inverter
xmpn2 selp d_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={s}   $ parallel pulldown, as the inverter
xmpp1 selp_mid bot_on vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={s}   $ series pullup, doubled
xmpp2 selp d_b selp_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={s}   $ series pullup, doubled

xmnn1 seln bot_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={s}   $ parallel pulldown, as the inverter
xmnn2 seln d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={s}   $ parallel pulldown, as the inverter
xmnp1 seln_mid bot_on vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={s}   $ series pullup, doubled
xmnp2 seln d seln_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={s}   $ series pullup, doubled

xmpbn selp_b selp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={s*boost}   $ drives k switch pfet gates
xmpbp selp_b selp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={s*boost}   $ twice the nfet

* bottom-plate switches
* The pfet wells sit on vrefp, above every level the bottom plate takes. On vdda
* their junctions coupled a 30 mV supply step into the buffer output as 10 mV at
* the sample instant.
* Each reference has one switch, a pfet to vrefp and an nfet to vrefn, because the
* other half of a transmission gate is nearly off at ss there. The unused halves' gate
* charge and junctions landed on the references and doubled their settling through the
* 100 Ohm sources. The vrefp pfet is half its first size for the same reason.
xmin bot bot_on vin vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={k}   $ unit TG about 13k at 0.75 V at ss, 0.1 ns on 8 fF
xmip bot bot_on_b vin vrefp sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 m={k}   $ carries the upper half of the range
xmpp bot selp_b vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94 m={k}   $ as the vin pfet
xmnn bot seln vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 m={k}   $ twice the vin switch

* unit capacitors
* mult divides the kit's mismatch term as for k independent units.
xc top bot sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 m={k} mult={k}   $ 8 fF unit at typical
.ends cdac_bit

* GAIN UNIT
* Samples the buffer with the units and returns to ret for the conversion, so each
* trial compares with vcm + (1 + g/64)(Vbuf - vcm) - (g/64)(Vret - vcm), g = 0.8.
* ret is the buffer's mirror node. The follower settles where its gain A balances
* that node, about (Vmirror - V)/A from its input with A near 80 at every corner, so
* with g/64 = 1/A the return cancels the follower's loss of swing and its offset
* together (8.5 mV of spread over the corners, from the mirror node's level). The
* top-plate parasitic only scales alpha. The unit's own mismatch (0.3% sigma) moves
* the gain by 0.004%.
.subckt cdac_gain top vin ret vrefp bot_on bot_on_b vdda vss

* select, as a bit's with d high
xmvn selv bot_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ as a bit's select pulldown
xmvp1 selv_mid bot_on vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pullup, as a bit's
xmvp2 selv vss selv_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ held on, keeps a bit's delay to the vcm switch
xmvbn selv_b selv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ as a bit's
xmvbp selv_b selv vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as a bit's

* bottom-plate switches
xmin bot bot_on vin vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ a unit's vin switch, tracks with the units
xmip bot bot_on_b vin vrefp sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ a unit's, well on vrefp as in the bits
xmvcn bot selv ret vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ a unit's reference switch, which returns the kick
xmvcp bot selv_b ret vdda sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.3 ps=7.3   $ well on vdda: the mirror node reaches 1.44 V at ff_hot, above vrefp

* 6.4 fF at typical. Over the MIM corners g moves by about 3%, which is 0.04% of gain.
xc top bot sky130_fd_pr__cap_mim_m3_1 w=1.64 l=1.64
.ends cdac_gain

* TRACK TIMING
* The top and replica switches open first, the pfet one stage ahead of the
* nfet so the smaller nfet sets the residual charge. The bottom plates leave
* vin four stages later, after the charge on top is frozen. The stages are sized for
* the drawn wiring, about 14 fF a delay node and 0.15 to 0.2 pF on bot_on and bot_on_b;
* at the minimum size they took 3 ns from track to bot_on at ss_cold.
xmt1n track_b track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives both top switch pfet gates
xmt1p track_b track vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the nfet
xmt2n track_d1 track_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ delay stage, sized for its wiring
xmt2p track_d1 track_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the nfet
xmt3n track_d2 track_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ delay stage, sized for its wiring
xmt3p track_d2 track_d1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the nfet
xmt4n track_t track_d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives both top switch nfet gates
xmt4p track_t track_d2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the nfet

xmd1n delay1 track_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ delay stage, sized for its wiring
xmd1p delay1 track_t vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the nfet
xmd2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ delay stage, sized for its wiring
xmd2p delay2 delay1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the nfet
xmd3n bot_on_b delay2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ drives 130 unit pfet gates and 0.15 pF of wiring
xmd3p bot_on_b delay2 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ twice the nfet
xmd4n bot_on bot_on_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ drives 130 unit nfet gates, the select gates and 0.2 pF of wiring
xmd4p bot_on bot_on_b vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ twice the nfet

* TOP AND REPLICA SWITCHES
* The pfet holds vcm at ss, where body effect turns the nfet nearly off.
* Both are kept small because their released charge does not divide alike on
* top and on rep, and the difference becomes offset.
xmtn top track_t vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the reset at tt and ff
xmtp top track_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 2.3k at ss, tau 1.4 ns on the array
xmrn rep track_t vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of the top switch
xmrp rep track_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ copy of the top switch

* ARRAY
* The MSB's last select inverters are 1.5 times its other drivers. The gain unit lowers
* alpha by 1%, so the 0.15 LSB band is that much tighter, and the larger inverters win
* the time back without loading d5.
xb5 top vin vrefp vrefn bot_on bot_on_b d5 vdda vss cdac_bit k=32 s=16 boost=1.5   $ MSB, drivers scaled to half its units
xb4 top vin vrefp vrefn bot_on bot_on_b d4 vdda vss cdac_bit k=16 s=8   $ drivers scaled to half its units
xb3 top vin vrefp vrefn bot_on bot_on_b d3 vdda vss cdac_bit k=8 s=4   $ drivers scaled to half its units
xb2 top vin vrefp vrefn bot_on bot_on_b d2 vdda vss cdac_bit k=4 s=2
xb1 top vin vrefp vrefn bot_on bot_on_b d1 vdda vss cdac_bit k=2 s=1   $ unit drivers from here down
xb0 top vin vrefp vrefn bot_on bot_on_b d0 vdda vss cdac_bit k=1 s=1
xbd top vin vrefp vrefn bot_on bot_on_b vss vdda vss cdac_bit k=1 s=1   $ dummy unit, parked on vrefn
xg top vin ret vrefp bot_on bot_on_b vdda vss cdac_gain

* REPLICA
* A second array through the same switches, so the replica input has the top
* plate's impedance as well as its capacitance. A plain capacitor to vss took the
* comparator's kick faster than the top plate and left 6 mV of offset.
* The kick also returns through the 100 Ohm references. With every replica unit on
* vrefn, vrefn bounced more than vrefp and the replica fell further than a top plate
* split between them. Six units on vrefp share that error between mid-scale and
* full-scale codes.
* The replica's selects switch once, after the sample, but must have its switches fully on by
* the MSB trial 3.5 ns later; with unit drivers the vrefn switch's gate was still at 1.0 V then.
xbr rep vrefn vrefp vrefn bot_on bot_on_b vss vdda vss cdac_bit k=58 s=8
xbrp rep vrefp vrefp vrefn bot_on bot_on_b vdda vdda vss cdac_bit k=6 s=2
xgr rep vcm vcm vrefp bot_on bot_on_b vdda vss cdac_gain   $ sits on vcm throughout, so rep matches top

.ends cdac
