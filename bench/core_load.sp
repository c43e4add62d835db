* LOAD: BUFFER AND CDAC TRACKING IT
ibias 0 ibias 10u
rbias ibias 0 1meg
xbuffer sum vbuf vbuf ibias vdda 0 mirror buffer
vtrack track_source 0 {vdd}
rtrack track_source track 50
vbits bits_source 0 0
rbits bits_source bits 50
xcdac vbuf vcm vrefp vrefn track bits bits bits bits bits bits top rep vdda 0 mirror cdac

* AC PROBES
* A 1 A current at 1 MHz into the summing node (probe 1) or every input with
* the weights set (probe 2 and up), 1 MOhm to vcm biasing the summing node while
* the resets are open. The including deck sets probe.
isum 0 sum dc 0 ac {probe==1 ? 1 : 0}
rprobe sum vcm {probe==1 ? 1e6 : 1e12}
iin0 0 in0 dc 0 ac {probe>=2 ? 1 : 0}
iin1 0 in1 dc 0 ac {probe>=2 ? 1 : 0}
iin2 0 in2 dc 0 ac {probe>=2 ? 1 : 0}
iin3 0 in3 dc 0 ac {probe>=2 ? 1 : 0}
iin4 0 in4 dc 0 ac {probe>=2 ? 1 : 0}
iin5 0 in5 dc 0 ac {probe>=2 ? 1 : 0}
iin6 0 in6 dc 0 ac {probe>=2 ? 1 : 0}
iin7 0 in7 dc 0 ac {probe>=2 ? 1 : 0}
iin8 0 in8 dc 0 ac {probe>=2 ? 1 : 0}
iin9 0 in9 dc 0 ac {probe>=2 ? 1 : 0}
iin10 0 in10 dc 0 ac {probe>=2 ? 1 : 0}
iin11 0 in11 dc 0 ac {probe>=2 ? 1 : 0}
iin12 0 in12 dc 0 ac {probe>=2 ? 1 : 0}
iin13 0 in13 dc 0 ac {probe>=2 ? 1 : 0}
iin14 0 in14 dc 0 ac {probe>=2 ? 1 : 0}
iin15 0 in15 dc 0 ac {probe>=2 ? 1 : 0}
