luzsum buffer offset in unity feedback at 1.0 V, loaded by the tracking CDAC

.include $ROOT/spice/buffer.sp
.include $ROOT/spice/cdac.sp

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdda 1
ibias 0 ibias 10u
ribias ibias 0 1meg

* INPUT
vinp input 0 1.0
rinp input inp 1k
csum inp 0 2p

* BUFFER AND LOAD
xbuf inp out out ibias vdda 0 mirror buffer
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
ctop top 0 60f
crep rep 0 60f

.control
set num_threads=1
save inp out
op
let buffer_offset_mv = 1e3*(v(out) - v(inp))
print buffer_offset_mv
.endc

.end
