luzsum CDAC settling after a trial code change
.include $ROOT/spice/cdac.sp
.include $ROOT/spice/comparator.sp

* SUPPLIES AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vdigital digital 0 {vdd}
rdigital digital vddd 1
vreference reference 0 1.0
rreference reference vcm 100
vrefp refpsource 0 1.25
rrefp refpsource vrefp 100
vrefn refnsource 0 0.75
rrefn refnsource vrefn 100
vbuffered buffered 0 1.0

* TRACK AND TRIAL CODES
* track falls at the sample instant (10 ns). The MSB trial follows 4 ns later and the
* MSB decision (d5 down, d4 up) one clock period after that, each edge 0.1 ns long
* into the kit's buf_12, which the flow places on the d ports. At 27 ns d4 falls, and
* at 33 ns every bit rises together for the attenuation.
vtrack tracksource 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rtrack tracksource track 50
vmsb msbsource 0 pwl(0 0 14n 0 14.1n {vdd} 20.25n {vdd} 20.35n 0 33n 0 33.1n {vdd})
vnext nextsource 0 pwl(0 0 20.25n 0 20.35n {vdd} 27n {vdd} 27.1n 0 33n 0 33.1n {vdd})
vlower lowersource 0 pwl(0 0 33n 0 33.1n {vdd})
xmsbdriver msbsource vss vss vddd vddd d5 sky130_fd_sc_hd__buf_12
xnextdriver nextsource vss vss vddd vddd d4 sky130_fd_sc_hd__buf_12
xlowerdriver lowersource vss vss vddd vddd lower sky130_fd_sc_hd__buf_12
vss vss 0 0
rlow 0 low 50
cwire5 d5 0 10f
cwire4 d4 0 10f
cwirelower lower 0 40f

* CDAC AND COMPARATOR
* The comparator is held in reset (clock and enable low), which is its state while
* the CDAC settles in the low half.
xcdac buffered vcm vrefp vrefn track lower lower lower lower d4 d5 top replica vdda 0 vcm cdac
xcomparator top replica low low dec vdda 0 comparator

* BOTTOM-PLATE ISLANDS
* The kit's MIM model has no bottom-plate parasitic, so the schematic (island above 0) takes each
* unit's met3 square to substrate here, in fF a unit. The extracted CDAC holds its own and runs with 0.
.param island=0
cisland5 xcdac.xb5.bot 0 {32*island*1e-15}
cisland4 xcdac.xb4.bot 0 {16*island*1e-15}
cisland3 xcdac.xb3.bot 0 {8*island*1e-15}
cisland2 xcdac.xb2.bot 0 {4*island*1e-15}
cisland1 xcdac.xb1.bot 0 {2*island*1e-15}
cisland0 xcdac.xb0.bot 0 {island*1e-15}
cislandd xcdac.xbd.bot 0 {island*1e-15}
cislandg xcdac.xg.bot 0 {island*1e-15}
cislandr xcdac.xbr.bot 0 {58*island*1e-15}
cislandrp xcdac.xbrp.bot 0 {6*island*1e-15}
cislandrg xcdac.xgr.bot 0 {island*1e-15}

.control
set num_threads=1
save v(d5) v(d4) v(top) v(replica) v(vddd) v(vrefp) v(vrefn)
tran 5p 39.5n 0 10p
let difference = v(top) - v(replica)
let index = vector(length(time))
let half = v(vddd)[0]/2

* SETTLING
* The top-plate LSB is a 32nd of the MSB trial's step. Each settling time runs from the
* select input's midpoint to the last moment the difference lies outside 0.15 LSB of
* its value 6 ns after the edge.
meas tran rise_edge when v(d5)=half rise=1
meas tran fall_edge when v(d5)=half fall=1
let before = vecmax(index*(time le 13.9e-9))
let trial = vecmax(index*(time le rise_edge + 6e-9))
let decision = vecmax(index*(time le fall_edge + 6e-9))
let lsb = abs(difference[trial] - difference[before])/32
let band = 0.15*lsb
let worst = 0
foreach case 0 1
  if $case = 0
    let edge = rise_edge
    let final = difference[trial]
  else
    let edge = fall_edge
    let final = difference[decision]
  end
  let window = (time ge edge) & (time le edge + 6e-9)
  let last = vecmax(index*window*(abs(difference - final) gt band))
  let settle = time[last] + (band - abs(difference[last] - final))*(time[last+1] - time[last])/(abs(difference[last+1] - final) - abs(difference[last] - final)) - edge
  if $case = 0
    let trial_settle = settle
  else
    let decision_settle = settle
  end
end

* ATTENUATION
* The top plate's step over the bottom plates' step with every bit moving together; the
* dummy and gain units stay, so with no parasitic it reads 63/(64 + 0.8).
let still = vecmax(index*(time le 32.9e-9))
let moved = vecmax(index*(time le 39e-9))
let alpha = (v(top)[moved] - v(top)[still])/(v(vrefp)[moved] - v(vrefn)[still])

* FIGURES
let lsb_mv = 1e3*lsb
let trial_settling_ns = 1e9*trial_settle
let decision_settling_ns = 1e9*decision_settle
let settling_ns = 1e9*max(trial_settle, decision_settle)
echo "lsb_mv = $&lsb_mv"
echo "trial_settling_ns = $&trial_settling_ns"
echo "decision_settling_ns = $&decision_settling_ns"
echo "settling_ns = $&settling_ns"
echo "alpha = $&alpha"
.endc
.end
