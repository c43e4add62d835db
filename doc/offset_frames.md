Offset read in the first frame and in a later frame
====================================================

The offset bench finds the column's 31/32 transition by a bisection on one row's input, and each step is its own ngspice process from reset to the MSB decision. To keep the steps short, the decision is read in frame 0, the first frame after reset. We compared that read once with a read of frame 2, which follows two whole conversions of the same input, to check that the first frame after reset converts like any other.

What was run
------------

Both reads ran on the first cut's schematic (before the readout changes and the drawn core) at tt on 2026-12-20, with the same five mismatch draws (seeds 1 to 5) and the bracket check at both ends of the span:

    signoff sim signoff/luzsum.toml offset offset_later_frame --corner tt --samples 5 -j 2 --out build/offset_frames

The bench offset_later_frame is the offset search with `--frame 2`. When this record was made, each search took two steps at the ends of the span (plus and minus 2.5 LSB) and five bisection steps, so a transition was known to 5/32 LSB (0.156 LSB), and the printed value was the middle of its last interval. Seed 1 repeated its last step, as the first sample of the offset row does. The offset bench has since moved to a search that starts at the ideal transition and stops at 5/16 LSB (luzsum/search.py), and this record was not rerun with it.

Results
-------

| Seed | Frame 0 (LSB) | Frame 2 (LSB) | Difference (LSB) | Step decisions | ngspice CPU, frame 0 and frame 2 (s) |
|---|---|---|---|---|---|
| 1 | -0.5469 | -0.5469 | 0 | all 8 equal | 112.7 and 367.0 |
| 2 | 0.2344 | 0.2344 | 0 | all 7 equal | 98.6 and 340.3 |
| 3 | 0.3906 | 0.3906 | 0 | all 7 equal | 98.8 and 293.8 |
| 4 | 0.2344 | 0.2344 | 0 | all 7 equal | 109.4 and 315.2 |
| 5 | -0.2344 | -0.2344 | 0 | all 7 equal | 97.3 and 352.5 |

No search failed, and every bracket held. Every step of the frame 2 search reached the same decision as the step at the same input in frame 0, so for every seed the two transitions lie in the same 0.156 LSB interval. The difference is therefore zero to within that resolution, and we keep the first-frame read.

A frame 2 read costs about three times the CPU of a frame 0 read, because each step simulates 278 ns instead of 78 ns. The CPU figures were taken on a shared machine with other simulations running, so they vary by about 10%.
