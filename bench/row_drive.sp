* ROW DRIVE
* The row under test takes its input at drive and its summing side at sum, with
* both switches closed. sum follows the level swept on vlevel, and the input sits
* 10 mV above it through vsense.
* A fifth number on an E line is read as a polynomial, so the drop is a source of its own.
vdda vdda 0 {vdd}
vlevel level 0 1.0
ein in_level 0 level 0 1.0
vdrop in in_level 10m
esum sum 0 level 0 1.0
vsense in drive 0
