# Design notes

Failures met while building the column, each with its symptom, cause and fix.

## Logic outputs stuck low in d_cosim
- Symptom: every output of the Icarus logic stayed at 0 V, and the clock appeared not to reach it.
- Cause: d_cosim maps its port lists onto the module's vectors most significant bit first, so the clock drove the vector's lowest bit, which the wrapper read as `dec`.
- Fix: the wrapper bench/sar_logic_cosim.sv reads `inputs[2]` as the clock and packs its outputs in the order of the subcircuit's port list.

## Logic outputs one nanosecond late
- Symptom: windows moved 1.9 ns after the clock edge, not 0.9 ns.
- Cause: d_cosim adds its own default output delay of 1 ns on top of the wrapper's clock-to-output.
- Fix: `delay=1e-12` on the d_cosim model, so the wrapper alone sets the 0.9 ns.

## Bottom-plate sampling added charge to the shared plate
- Symptom: the plan's row had a bottom-plate switch opened early by phi1e, which a second review showed to add about 0.4% of full scale at ff_hot with all weights set.
- Cause: the top plate, not the bottom plate, is shared in phi2. The charge frozen on the floating bottom plate is mirrored onto the top plate while the input still drives it, and is then shared when the bottom plate returns to vss.
- Fix: each row capacitor's bottom plate is tied to vss, and phi1e is not generated.
