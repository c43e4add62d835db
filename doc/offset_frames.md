Offset read in the first frame and in a later frame
====================================================

The offset bench finds the column's 31/32 transition by a search on one row's input, and each step is its own ngspice process from reset to the MSB decision. To keep the steps short, the decision is read in frame 0, the first frame after reset. We compare that read with a read of frame 2, which follows two whole conversions of the same input, to check that the first frame after reset converts like any other.

What was run
------------

Both reads ran on the extracted core with the readout as schematics (CDAC gain unit returned to the buffer's mirror node) at tt on 2026-12-21, with the same five mismatch draws (seeds 1 to 5):

    signoff sim signoff/luzsum.toml offset offset_later_frame --corner tt --samples 5 -j 2 --out build/offset_frames

The bench offset_later_frame is the offset search with `--frame 2`. Both searches start at the grid point nearest the expected transition (0 LSB at tt) and step outward on the 5/16 LSB grid within 2.5 LSB of the ideal transition (luzsum/offset.py, luzsum/search.py), so a transition is known to 5/16 LSB and the printed value is the middle of its last interval. Seed 1 repeated its last step, as the first sample of the offset row does.

Results
-------

| Seed | Frame 0 (LSB) | Frame 2 (LSB) | Difference (LSB) | Step decisions | ngspice CPU, frame 0 and frame 2 (s) |
|---|---|---|---|---|---|
| 1 | 0.4688 | 0.4688 | 0 | all 4 equal | 146.5 and 510.9 |
| 2 | 0.1562 | 0.1562 | 0 | both equal | 72.7 and 255.7 |
| 3 | 0.1562 | 0.1562 | 0 | both equal | 75.5 and 261.9 |
| 4 | 0.1562 | 0.1562 | 0 | both equal | 76.8 and 240.3 |
| 5 | 0.1562 | 0.1562 | 0 | both equal | 77.4 and 240.5 |

No search failed, and every bracket held. Every step of the frame 2 search reached the same decision as the step at the same input in frame 0, so for every seed the two transitions lie in the same 5/16 LSB interval, and we keep the first-frame read. Four of the five seeds fall in the same interval, so this record cannot tell differences below 5/16 LSB. An earlier record of the first cut's schematic (2026-12-20, search to 5/32 LSB) found the same for all five seeds.

A frame 2 read costs about 3.3 times the CPU of a frame 0 read, because each step simulates 278 ns instead of 82 ns. The CPU figures were taken on a machine shared with other simulations, so they vary by about 10%.
