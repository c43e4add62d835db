luzsum comparator block bench

.include $ROOT/spice/comparator.sp
.include $ROOT/spice/cdac.sp

.include $ROOT/bench/comparator_fixture.sp

* IN THE COLUMN
* The second comparator, fed through the CDAC and the replica array.
.param msb_delay=57n msb_width=42.7n msb_period=100n
.include $ROOT/bench/comparator_column.sp

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(dec) v(vdda) vsupply#branch v(clk_column) v(top) v(replica) v(dec_column)

* OFFSET SEARCH
* Each step is a short run up to the first decision, with the inputs held by vsearch
* and vcolumnsearch. The offset is taken from the inputs measured just before the
* edge, so the switch pedestal is included. In the column a higher input lowers
* the top plate, so its bracket moves the other way.
set low = -0.02
set high = 0.02
set inputlow = 0
set inputhigh = 0
set columnlow = -0.02
set columnhigh = 0.02
set columninputlow = 0
set columninputhigh = 0
set firstmiddle = 0
set firstinput = 0
set secondmiddle = 0
set secondinput = 0
set step = 0
repeat 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vsearch dc = $middle
  let columnmiddle = ($columnlow + $columnhigh)/2
  set columnmiddle = "$&columnmiddle"
  alter vcolumnsearch dc = $columnmiddle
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
  let columninput = v(top)[before] - v(replica)[before]
  let columnfinal = v(dec_column)[length(time) - 1]
  if columnfinal > supply/2
    set columnlow = "$columnmiddle"
    set columninputhigh = "$&columninput"
  else
    set columnhigh = "$columnmiddle"
    set columninputlow = "$&columninput"
  end
  if $step = 0
    set firstmiddle = "$columnmiddle"
    set firstinput = "$&columninput"
  end
  if $step = 1
    set secondmiddle = "$columnmiddle"
    set secondinput = "$&columninput"
  end
  let step = $step + 1
  set step = "$&step"
  destroy all
end

* FRAMES AT -2, +2 AND -2 MV
* The frames are centred on the trip point found above, so that under mismatch
* the delay is still that of a 2 mV overdrive. The column's input step is scaled
* by the top-plate gain measured in the first two steps.
let trip = ($low + $high)/2 - 2e-3
set trip = "$&trip"
alter vsearch dc = $trip
let gain = ($secondinput - $firstinput)/($secondmiddle - $firstmiddle)
let columnstep = 4e-3/gain
let columntrip = ($columnlow + $columnhigh)/2 - columnstep/2
set columntrip = "$&columntrip"
set columnstep = "$&columnstep"
alter vcolumnsearch dc = $columntrip
alter @vcolumnstep[pwl] = [ 0 0 100e-9 0 101e-9 $columnstep 200e-9 $columnstep 201e-9 0 ]
tran 5p 300n 0 20p
let supply = v(vdda)[0]
let index = vector(length(time))

* DECISION DELAY AND KICKBACK
* A decision counts when dec is still at its old level as the clock crosses and at
* its new one when the window closes. Any other edge reads 1 us, so the delay fails.
* The kick is the largest change of the difference between the inputs from just
* before an edge to the end of that cycle.
foreach case 0 1
  if $case = 0
    let clock = v(clk)
    let decision = v(dec)
    let differential = v(inp) - v(inn)
  else
    let clock = v(clk_column)
    let decision = v(dec_column)
    let differential = v(top) - v(replica)
  end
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
  let kick = 0
  foreach edge 162.5e-9 168.75e-9 175e-9 181.25e-9 187.5e-9 193.75e-9 262.5e-9 268.75e-9 275e-9 281.25e-9 287.5e-9 293.75e-9
    let before = vecmax(index*(time le $edge - 0.1e-9))
    let window = (time ge time[before]) & (time le $edge + 6.15e-9)
    let step = vecmax(window*abs(differential - differential[before]))
    if step > kick
      let kick = step
    end
  end
  if $case = 0
    let plaindelay = delay
    let plainkick = kick
  else
    let columndelay = delay
    let columnkick = kick
  end
end

* POWER OVER ONE FRAME
let energy = integ(-v(vdda)*vsupply#branch)
let start = vecmax(index*(time le 100e-9))
let stop = vecmax(index*(time le 200e-9))
let power = (energy[stop] - energy[start])/(time[stop] - time[start])

* FIGURES
let offset_mv = 500*($inputlow + $inputhigh)
let delay_ns = 1e9*plaindelay
let kick_mv = 1e3*plainkick
let power_uw = 1e6*power
let column_offset_mv = 500*($columninputlow + $columninputhigh)
let column_trip_mv = 500*($columnlow + $columnhigh)
let column_gain = gain
let column_delay_ns = 1e9*columndelay
let column_kick_mv = 1e3*columnkick
echo "offset_mv = $&offset_mv"
echo "delay_ns = $&delay_ns"
echo "kick_mv = $&kick_mv"
echo "power_uw = $&power_uw"
echo "column_offset_mv = $&column_offset_mv"
echo "column_trip_mv = $&column_trip_mv"
echo "column_gain = $&column_gain"
echo "column_delay_ns = $&column_delay_ns"
echo "column_kick_mv = $&column_kick_mv"
.endc

.end
