Response runs of `signoff sim signoff/lpf.toml response --corner tt,ss_hot,ss_cold,ff_cold --samples 0` on the
merged extracted views with the bank of 4b72eff: the trim range centred (units of 68.3 fF a code, 690 fF at code 0), the gain
step at 0 dB and the tester's target at 249.0 MHz. command.log is the bench's output as printed; each
tester_codeN.log keeps the four reading lines of the tester's log at that code.
