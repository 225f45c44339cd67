Response runs of `signoff run signoff/lpf.toml --only spec` (response bench, no mismatch samples) on the merged
extracted views with the gain step in biquad 1, at its 0 dB step, and the tester's target at 247.0 MHz. command.log
is the bench's output as printed; each tester_codeN.log keeps the four reading lines of the tester's log at that
code.
