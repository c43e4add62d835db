# Crossed corners

The locked corners pair slow devices with low supply, cold and high passives (ss_cold), and fast devices with high supply, heat and low passives (ff_hot). The specification's ranges also allow the crossings below, which are run outside CI with each block's shortest bench (`make crossed`, configuration bench/crossed.toml). The targets are the blocks' own from the plan, not rows of the specification, and a crossing that misses one is listed here and in signoff/pending.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 | 100 | typical |
| ff_cold_high | ff | 1.98 | -20 | typical |
| ff_hot_low | ff | 1.62 | 100 | typical |
| sf_cold_low | sf | 1.62 | -20 | typical |
| fs_cold_low | fs | 1.62 | -20 | typical |
| ff_rc_high | ff | 1.98 | 100 | res and cap high |
| ss_rc_low | ss | 1.62 | -20 | res and cap low |

The skewed corners (sf and fs) are taken at the low supply and cold, where one device of each transmission gate is weakest. The core bench runs the extracted core; the other benches run their block's schematic.

<!-- crossed: written by make crossed from build/crossed/spec/values.csv -->
| Target | Limit | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | fs_cold_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|
| charge switch resistance, worst over 0.5 to 1.5 V | at most 20 kOhm | 17.01 | 5.952 | 9.259 | 17.85 | 14.12 | 6.389 | **28.04** missed |
| transfer switch resistance, worst over 0.5 to 1.5 V | at most 35 kOhm | 17.03 | 5.963 | 9.259 | 17.89 | 14.12 | 6.38 | 27.76 |
| MAC error of the extracted core alone | at most 1 % | 0.2559 | 0.4047 | 0.4567 | 0.2149 | 0.1773 | 0.3616 | 0.2951 |
| dead time between phi1 and phi2 | at least 1 ns | 3.277 | 1.38 | 2.341 | 3.145 | 2.432 | 1.564 | 3.133 |
| phi1 width | at least 21 ns | 21.66 | 23.59 | 22.61 | 21.8 | 22.52 | 23.4 | 21.8 |
| phi2 width | at least 21 ns | 21.67 | 23.59 | 22.62 | 21.81 | 22.53 | 23.4 | 21.82 |
| buffer phase margin in unity feedback, loaded by the CDAC | at least 60 deg | 76.46 | 70.63 | 73.38 | 78.83 | 73.3 | 72.48 | 75.75 |
| buffer loop gain, worst of 0.78, 1.0 and 1.22 V | at least 46 dB | **32.62** missed | **38.31** missed | **30.69** missed | **35.62** missed | **35.03** missed | **37.86** missed | **35.69** missed |
| comparator decision time at 2 mV | at most 2 ns | 1.973 | 0.9365 | 1.37 | 1.362 | 1.616 | 1.074 | 1.766 |
| comparator decision time at 2 mV, fed through the CDAC and the replica array | at most 2 ns | 1.991 | 0.9566 | 1.379 | 1.375 | 1.636 | 1.087 | 1.801 |
<!-- end of crossed -->

The table above is from `make crossed` on 2026-12-20 (rerun after the switches bench was corrected), on the final circuits with the charge switch at 0.84 um (core bench on the extracted core, the other benches on the schematic).

- No block stopped working at any crossing, and the extracted core's MAC error stays at or under 0.46% of full scale.
- The charge switch measures 28.0 kOhm at ss_rc_low against the plan's 20 kOhm. The same figure holds at the locked ss_cold corner, since the passives do not enter the switch bench. The switch rows were rerun on the same day after the switches bench was corrected; before, it held the row near 1.0 V and read 21.8 kOhm. The 20 kOhm target came from settling through (1 kOhm + Ron) into 100 fF in 22 ns, and the core bench, which includes that settling, gives 0.30% at ss_rc_low and 0.21% at ss_cold (column bench). The miss is listed in signoff/pending as plan:charge_ron.
- The buffer's loop gain misses the plan's 46 dB at every crossing, as at the locked corners (plan:buffer_gain in signoff/pending, doc/attempts.md).
- The comparator decides 2 mV in 1.99 ns at ss_hot_low through the CDAC, against 2 ns. It meets the target with 10 ps to spare, because the 1.0 um tail that removed the in-column kick also slows the decision. The clock's high half is 3.1 ns, so the conversion itself still has about 1 ns of room at that crossing.
