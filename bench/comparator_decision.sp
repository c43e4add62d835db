luzsum comparator decision bench

.include $ROOT/spice/comparator.sp

.include $ROOT/bench/comparator_fixture.sp

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(dec) v(vdda)

* OFFSET SEARCH
* Each step is a short run up to the first decision, with the inputs held by vsearch.
* The offset is taken from the inputs measured just before the edge, so the switch
* pedestal is included.
set low = -0.02
set high = 0.02
set inputlow = 0
set inputhigh = 0
repeat 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vsearch dc = $middle
  tran 5p 65.6n 0 20p
  let index = vector(length(time))
  let before = vecmax(index*(time le 62.4e-9))
  let supply = v(vdda)[0]
  let input = v(inp)[before] - v(inn)[before]
  let final = v(dec)[length(time) - 1]
  if final > supply/2
    set high = "$middle"
    set inputhigh = "$&input"
  else
    set low = "$middle"
    set inputlow = "$&input"
  end
  destroy all
end

* FRAMES AT -2, +2 AND -2 MV
* Centred on the trip point found above, so that the delay is that of a 2 mV overdrive.
let trip = ($low + $high)/2 - 2e-3
set trip = "$&trip"
alter vsearch dc = $trip
tran 5p 265.6n 0 20p
let supply = v(vdda)[0]
let index = vector(length(time))
let clock = v(clk)
let decision = v(dec)

* DECISION DELAY
* A decision counts when dec is still at its old level as the clock crosses and at
* its new one when the window closes. Any other edge reads 1 us, so the delay fails.
let delay = 0
foreach edge 162.5e-9 262.5e-9
  let window = (time ge $edge) & (time le $edge + 3.1e-9)
  let ending = vecmax(index*window)
  let after = vecmin(index + length(time)*(1 - (window & (clock ge supply/2))))
  let target = supply*($edge lt 200e-9)
  let level = target + 0.1*supply*(1 - 2*(target gt 0))
  let away = abs(decision - target) gt 0.1*supply
  let found = 0
  if after < ending
    if away[after] > 0
      if away[ending] = 0
        let found = 1
      end
    end
  end
  let taken = 1e-6
  if found > 0
    let clockcross = time[after-1] + (supply/2 - clock[after-1])*(time[after] - time[after-1])/(clock[after] - clock[after-1])
    let last = vecmax(index*(window & away))
    let settle = time[last] + (level - decision[last])*(time[last+1] - time[last])/(decision[last+1] - decision[last])
    let taken = settle - clockcross
  end
  if taken > delay
    let delay = taken
  end
end

* FIGURES
let offset_mv = 500*($inputlow + $inputhigh)
let delay_ns = 1e9*delay
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
.endc

.end
