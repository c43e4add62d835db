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
| charge switch resistance, worst over 0.5 to 1.5 V | at most 20 kOhm | 16.44 | 2.42 | 9.008 | 17.85 | 12.06 | 2.675 | **21.79** missed |
| transfer switch resistance, worst over 0.5 to 1.5 V | at most 35 kOhm | 16.77 | 4.897 | 9.221 | 17.89 | 13.18 | 4.881 | 25.23 |
| MAC error of the extracted core alone | at most 1 % | 0.2559 | 0.4047 | 0.4567 | 0.2149 | 0.1773 | 0.3616 | 0.2951 |
| dead time between phi1 and phi2 | at least 1 ns | 3.277 | 1.38 | 2.341 | 3.145 | 2.432 | 1.564 | 3.133 |
| phi1 width | at least 21 ns | 21.66 | 23.59 | 22.61 | 21.8 | 22.52 | 23.4 | 21.8 |
| phi2 width | at least 21 ns | 21.67 | 23.59 | 22.62 | 21.81 | 22.53 | 23.4 | 21.82 |
| buffer phase margin in unity feedback, loaded by the CDAC | at least 60 deg | 76.46 | 70.63 | 73.38 | 78.83 | 73.3 | 72.48 | 75.75 |
| buffer loop gain, worst of 0.78, 1.0 and 1.22 V | at least 46 dB | **32.62** missed | **38.31** missed | **30.69** missed | **35.62** missed | **35.03** missed | **37.86** missed | **35.69** missed |
| comparator decision time at 2 mV | at most 2 ns | 1.973 | 0.9365 | 1.37 | 1.362 | 1.616 | 1.074 | 1.766 |
| comparator decision time at 2 mV, fed through the CDAC and the replica array | at most 2 ns | 1.991 | 0.9566 | 1.379 | 1.375 | 1.636 | 1.087 | 1.801 |
<!-- end of crossed -->
