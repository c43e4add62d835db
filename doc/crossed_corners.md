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

The skewed corners (sf and fs) are taken at the low supply and cold, where one device of each transmission gate is weakest. Every bench runs its blocks as extracted from their drawings (bench/crossed.toml gives every block its layout). The record of 2026-12-21 ran in two parts, the comparator apart (build/crossed and build/crossed_comparator, joined into one values file).

<!-- crossed: written by make crossed from build/crossed/spec/values.csv -->
| Target | Limit | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold_low | fs_cold_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|
| charge switch resistance, worst over 0.5 to 1.5 V | at most 20 kOhm | 17.01 | 5.952 | 9.259 | 17.85 | 14.12 | 6.389 | **28.04** missed |
| transfer switch resistance, worst over 0.5 to 1.5 V | at most 35 kOhm | 17.03 | 5.963 | 9.259 | 17.89 | 14.12 | 6.38 | 27.76 |
| MAC error of the extracted core alone | at most 1 % | 0.2449 | 0.3973 | 0.4591 | 0.2117 | 0.1777 | 0.3615 | 0.2688 |
| dead time between phi1 and phi2 | at least 1 ns | 3.316 | 1.378 | 2.281 | 3.164 | 2.466 | 1.543 | 3.202 |
| phi1 width | at least 21 ns | 21.46 | 23.52 | 22.55 | 21.62 | 22.36 | 23.34 | 21.58 |
| phi2 width | at least 21 ns | 21.61 | 23.57 | 22.65 | 21.75 | 22.47 | 23.4 | 21.72 |
| buffer phase margin in unity feedback, loaded by the CDAC | at least 60 deg | 76.08 | 70.86 | 73.4 | 78.33 | 73.22 | 72.54 | 75.38 |
| buffer loop gain, worst of 0.78, 1.0 and 1.22 V | at least 46 dB | **32.62** missed | **38.31** missed | **31.43** missed | **35.61** missed | **35.02** missed | **37.86** missed | **35.68** missed |
| comparator decision time at 2 mV | at most 2 ns | 1.925 | 0.9901 | 1.352 | 1.512 | 1.636 | 1.092 | 1.89 |
| comparator decision time at 2 mV, fed through the CDAC and the replica array | at most 2 ns | 1.943 | 1.013 | 1.368 | 1.531 | 1.659 | 1.105 | 1.927 |
| largest CDAC trial step settled to 0.15 LSB at the top plate | at most 1.5 ns | 1.302 | 1.076 | 1.155 | 1.231 | 1.169 | 1.175 | 1.235 |
<!-- end of crossed -->

The table above is from bench/crossed.toml on 2026-12-21 with every block drawn and extracted: the comparator with its 2.5 um tail and symmetric drawing, the CDAC with its single reference switches and its switches by their islands, the phase generator with 1.9 / 1.1 um delay stages, and the core with its summing plate at 40 x 73.9 um.

- No block stopped working at any crossing, and the extracted core's MAC error stays at or under 0.46% of full scale.
- The drawn CDAC settles its largest step in 1.30 ns at ss, 1.62 V, 100 C (ss_hot_low), its slowest crossing, against the 1.5 ns of its locked row.
- The charge switch measures 28.0 kOhm at ss_rc_low against the plan's 20 kOhm. The same figure holds at the locked ss_cold corner, since the passives do not enter the switch bench. The 20 kOhm target came from settling through (1 kOhm + Ron) into 100 fF in 22 ns, and the core bench, which includes that settling, gives 0.27% at ss_rc_low. The miss is listed in signoff/pending as plan:charge_ron.
- The buffer's loop gain misses the plan's 46 dB at every crossing, as at the locked corners (plan:buffer_gain in signoff/pending, doc/attempts.md).
- The drawn comparator decides 2 mV in 1.94 ns at ss_hot_low through the CDAC, against 2 ns. The clock's high half is 3.1 ns, so the conversion itself still has about 1 ns of room at that crossing.
