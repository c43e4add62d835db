luzsum buffer loop gain in unity feedback, loaded by the tracking CDAC

.include $ROOT/spice/buffer.sp
.include $ROOT/spice/cdac.sp

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdda 1
ibias 0 ibias 10u
ribias ibias 0 1meg

* INPUT
* The summing node is the source: 2 pF behind the bench input resistance.
vinp input 0 1.0
rinp input inp 1k
csum inp 0 2p

* LOOP BREAK
* The inductor closes the loop at DC and opens it for AC, so the stimulus on
* inn sees the loop from the gate of the inverting input around to out.
xbuf inp inn out ibias vdda 0 mirror buffer
lbreak out inn 1g
cbreak inn stimulus 1
vstimulus stimulus 0 dc 0 ac 1

* CDAC IN TRACK
vcm vcm_source 0 1.0
rcm vcm_source vcm 100
vrefp vrefp_source 0 1.25
rrefp vrefp_source vrefp 100
vrefn vrefn_source 0 0.75
rrefn vrefn_source vrefn 100
vtrack track_source 0 {vdd}
rtrack track_source track 50
vcode code_source 0 0
rcode code_source code 50
xdac out vcm vrefp vrefn track code code code code code code top rep vdda 0 mirror cdac

* COMPARATOR INPUTS
ctop top 0 60f
crep rep 0 60f

.control
set num_threads=1
save out inn
set worst_margin = 1000
set worst_gain = 1000
set worst_unity = 1e6

foreach level 0.78 1.0 1.22
  alter vinp dc=$level
  ac dec 50 1 10g

  * loop gain is -out/inn
  let loop_db = db(v(out)/v(inn))
  let loop_phase = 180/pi*cph(v(out)/v(inn))
  let low_gain = loop_db[50]

  * unity crossing, linear in dB and log frequency
  let k = 1
  let points = length(loop_db)
  while k < points
    if loop_db[k] < 0
      break
    end
    let k = k + 1
  end
  let j = k - 1
  let f_lo = log10(real(frequency[j]))
  let f_hi = log10(real(frequency[k]))
  let share = loop_db[j]/(loop_db[j] - loop_db[k])
  let crossing = 10^(f_lo + share*(f_hi - f_lo))
  let crossing_phase = loop_phase[j] + share*(loop_phase[k] - loop_phase[j])
  let margin = 180 - (loop_phase[0] - crossing_phase)

  let crossing_mhz = crossing/1e6
  if margin < $worst_margin
    set worst_margin = "$&margin"
  end
  if low_gain < $worst_gain
    set worst_gain = "$&low_gain"
  end
  if crossing_mhz < $worst_unity
    set worst_unity = "$&crossing_mhz"
  end
end

let phase_margin_deg = $worst_margin
let gain_db = $worst_gain
let unity_mhz = $worst_unity
print phase_margin_deg
print gain_db
print unity_mhz
.endc

.end
