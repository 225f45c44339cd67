Response runs of `signoff sim signoff/lpf.toml response --corner CORNER --samples 0` on the merged extracted
views, with the tester's target at 248.5 MHz and the walk that reads the neighbour towards the target (the bench
reads both neighbours of its code). command.log is the bench's output as printed; each tester_codeN.log keeps the
four reading lines of the tester's log at that code. At 27 C and 1.2 V the ss_hot and ss_cold dies read alike.
