# Linearity of the real-number model

Written by `make linearity` (python3 -m luzsum.linearity); do not edit. Every figure below comes from the real-number model (model/column_model.sv converted by rtl/sar_logic.sv in Icarus), not from transistors. Each corner's parameters were characterised by `signoff sim signoff/luzsum.toml model_fit --corner CORNER --out build/linearity/CORNER` on the extracted core, and the model then converted 100,000 random frames (seed 1) at that corner.

Each frame draws its ideal summing-node level evenly over the column's range (0.778 to 1.222 V, ideal codes 3.6 to 60.4), as many weights as that level needs at least and up to all 16, and inputs spread about the mean that gives the level. The ideal analog code x and the code error `code + 0.5 - x` are those of luzsum/transfer.py, with the kit's capacitances at the corner.

INL and DNL are taken from the transitions. Since every frame's x is known, the share of frames below code k places transition k at the same quantile of x (the code-density method with a known input). INL is the transition's distance from k, and DNL the width of code k less one LSB, both in LSB. The model's CDAC is an exact binary divider, so its DNL holds only the analog path's gain and bend, and a steady slope of the INL is a gain error. The compute SNDR is the ideal MAC power over the error power, with the MAC taken as x less mid-scale (32) and the error as the code error; an ideal 6-bit quantiser on the same frames is shown beside it.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_fit run | build/linearity/tt | build/linearity/ss_cold | build/linearity/ff_hot |
| model_code_error on the directed set (LSB) | 0.55 | 0.62 | 0.66 |
| model_fit CPU of ngspice, Icarus and vvp, from its log (s) | 134 | 131 | 146 |
| frames | 100,000 | 100,000 | 100,000 |
| worst code error (LSB) | 0.65 | 0.71 | 0.79 |
| rms code error (LSB) | 0.293 | 0.314 | 0.340 |
| INL, least to greatest (LSB) | +0.01 to +0.08 | +0.05 to +0.20 | -0.26 to -0.05 |
| DNL, least to greatest (LSB) | -0.01 to +0.01 | -0.01 to +0.01 | -0.02 to +0.02 |
| transitions measured | 5 to 59 | 5 to 59 | 5 to 59 |
| compute SNDR (dB) | 34.96 | 34.38 | 33.69 |
| ideal quantiser SNDR, same frames (dB) | 35.10 | 35.10 | 35.10 |

Code error histogram (model, frames in each bin of `code + 0.5 - x`):

| Bin (LSB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -2.00 to -1.75 | 0 | 0 | 0 |
| -1.75 to -1.50 | 0 | 0 | 0 |
| -1.50 to -1.25 | 0 | 0 | 0 |
| -1.25 to -1.00 | 0 | 0 | 0 |
| -1.00 to -0.75 | 0 | 0 | 0 |
| -0.75 to -0.50 | 4,004 | 11,544 | 25 |
| -0.50 to -0.25 | 24,796 | 24,815 | 9,270 |
| -0.25 to +0.00 | 25,110 | 25,110 | 24,857 |
| +0.00 to +0.25 | 24,924 | 24,924 | 24,924 |
| +0.25 to +0.50 | 21,147 | 13,607 | 25,126 |
| +0.50 to +0.75 | 19 | 0 | 15,545 |
| +0.75 to +1.00 | 0 | 0 | 253 |
| +1.00 to +1.25 | 0 | 0 | 0 |
| +1.25 to +1.50 | 0 | 0 | 0 |
| +1.50 to +1.75 | 0 | 0 | 0 |
| +1.75 to +2.00 | 0 | 0 | 0 |
| outside | 0 | 0 | 0 |

![INL and DNL of the model](plots/linearity.png)
