* phase_generator block testbench

.include $ROOT/spice/phase_generator.sp

.param frame_start=12.5n
.param window_delay=0.95n
.csparam half_vdd={vdd/2}
.csparam supply={vdd}
.csparam frame_start_s={frame_start}

* SUPPLIES
vsup vdda_src 0 {vdd}
rsup vdda_src vdda 1
vgnd vss 0 0

* CLOCK AND WINDOWS
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_src clk 50
vwin1 win1_src 0 pulse(0 {vdd} {frame_start+window_delay} 100p 100p 24.9n 100n)
rwin1 win1_src win1 1k
vwin2 win2_src 0 pulse(0 {vdd} {frame_start+25n+window_delay} 100p 100p 24.9n 100n)
rwin2 win2_src win2 1k
vrstw rstw_src 0 pulse({vdd} 0 {frame_start+12.5n+window_delay} 100p 100p 43.65n 100n)
rrstw rstw_src rstw 1k

xdut clk win1 win2 rstw clkout phi1 phi2 rstc rstcb rstf rstfb vdda vss phase_generator

* CLOCK LOAD
* One logic clock input and the comparator clock input, as gate area.
xlogicn logic_out clkout vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xlogicp logic_out clkout vdda vdda sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78
xcompn vss clkout vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcompp vdda clkout vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PHASE LOADS
* 16 row gating NAND inputs (1 um n and p each) lumped into one pair, plus wire.
xrow1n vss phi1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrow1p vdda phi1 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire1 phi1 vss 150f
xrow2n vss phi2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrow2p vdda phi2 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire2 phi2 vss 150f

* RESET SWITCH LOADS
vcm vcm_src 0 1.0
rcm vcm_src vcm 100
csum sum vss 2p
xfinen vcm rstf sum vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfinep vcm rstfb sum vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcoarsen vcm rstc sum vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcoarsep vcm rstcb sum vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwiref rstf vss 50f
cwirefb rstfb vss 50f
cwirec rstc vss 50f
cwirecb rstcb vss 50f

.control
set num_threads=1
save clk clkout phi1 phi2 vsup#branch
tran 10p 215n

* Intermediate crossings are sent to /dev/null so that only the figures print.
meas tran phi1_rise when v(phi1)=$&half_vdd rise=1 > /dev/null
meas tran phi1_fall when v(phi1)=$&half_vdd fall=1 > /dev/null
meas tran phi2_rise when v(phi2)=$&half_vdd rise=1 > /dev/null
meas tran phi2_fall when v(phi2)=$&half_vdd fall=1 > /dev/null
meas tran phi1_next when v(phi1)=$&half_vdd rise=2 > /dev/null
meas tran clk_edge when v(clk)=$&half_vdd rise=3 > /dev/null
meas tran clkout_edge when v(clkout)=$&half_vdd rise=3 > /dev/null
let frame_end = frame_start_s + 200n
let frame_begin = frame_start_s + 100n
meas tran supply_current avg vsup#branch from=$&frame_begin to=$&frame_end > /dev/null

let dead_12 = phi2_rise - phi1_fall
let dead_21 = phi1_next - phi2_fall
let dead_time_ns = 1e9 * ((dead_12 lt dead_21) * dead_12 + (dead_12 ge dead_21) * dead_21)
let phi1_ns = 1e9 * (phi1_fall - phi1_rise)
let phi2_ns = 1e9 * (phi2_fall - phi2_rise)
let clock_delay_ns = 1e9 * (clkout_edge - clk_edge)
let power_uw = -1e6 * supply_current * supply
print dead_time_ns phi1_ns phi2_ns clock_delay_ns power_uw
.endc

.end
