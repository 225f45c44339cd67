# Design notes

Each note is a failure met while building the filter: what failed, why, what we changed and which run showed
it. Figures are from the schematic unless a note says otherwise.

## Op-amp

- **Phase margin read at the wrong crossing.** The integrator's loop gain rises through unity near 12 MHz before it
  falls through it again near 2 GHz, and the first margin script took the rising crossing. We now take the falling
  one. Seen in benches/opamp_loaded.sp at tt.
- **DC gain of 25 dB.** The input pair's output conductance dominated, and 0.3 um loads on stage 2 had a high gds.
  We set the pair length to 0.3 um, the stage-2 loads to 0.5 um and a to 0.85, which reached about 31 dB in the
  block bench. The 35 dB budget is still missed (see signoff/pending). Seen in opamp_loaded at tt.
- **Gain-bandwidth of 1.2 GHz.** The large stage-2 PMOS gate at stage 1's output and the low stage-2 gain into
  375 ohm weakened the Miller split. We shortened the PMOS to 0.15 um, cut the Miller capacitor from 0.54 to
  0.15 pF and raised the nulling resistor to about 400 ohm, which gave 2.47 GHz at tt. Seen in opamp_loaded at tt.
- **DC gain still 4 to 7 dB short of 35 dB, second and third attempts.** By hand, stage 2 gives gm_out times the
  network's 300 ohm or so, about 20 dB, and stage 1 gives gm_in over the load's net conductance, about 10 dB, so
  35 dB needs stage 1 about 1.8 times higher. We raised a from 0.85 to 0.90 (cross pair 18 fingers): 31.8 dB at tt
  and 28.5 dB at ss_hot, up 1.1 dB, but the swing at ss_hot fell from 102 to 57 mV, because the diode's smaller
  share of the current lowers the output PMOS's V_SG headroom. We then doubled W and L of the stage-1 loads to halve
  their gds: 31.2 dB at tt, but the loaded gain-bandwidth fell from 2.89 to 2.55 GHz, the output PMOS no longer
  mirrors the diode (16% less current), and ss_hot had no operating point inside the bench's saturation checks.
  Neither was kept. A cascode has no headroom at 1.08 V, and a third stage would need its own compensation, so the
  row stays open at 27.5 dB (ss_hot) in the block bench. Seen in opamp_loaded at tt and ss_hot, without mismatch.
- **Output swing, third attempt.** With the stage-1 loads and the output PMOS all 1.5 times wider at the same
  currents, the output device's overdrive falls by about a fifth: the swing rose from 102 to 126 mV at ss_hot and
  from 200 to 218 mV at ss_cold, the DC gain by 0.6 to 1.4 dB, while the loaded gain-bandwidth at ss_hot fell from
  2.35 to 2.21 GHz. By hand, 240 mV at ss_hot needs vcm at most 1.08 V less 240 mV less the output PMOS's V_DSAT of
  about 0.2 V, near 0.64 V, while the tail and pair stack holds vcm at 0.74 V there; so no sizing of this
  stage reaches it, and it was not kept (the first two attempts, 4.5 dB in BQ2 and a 20 mV lower vcm, are under
  Gain in biquad 2). Seen in opamp_loaded at the four corners, without mismatch.
- **Gain-bandwidth spread of 1.36, second and third attempts.** The spread from ss_hot to ff_cold was 1.31 with the
  first op-amp's PTAT bias in moderate inversion, and 1.36 after the noise rescale. A 1.5 times wider input pair,
  further into weak inversion, gave 2.58 and 3.60 GHz, a spread of 1.39, with the ss_hot swing down to 67 mV. Output
  devices and sinks 1.25 times wider (more current in stage 2, so a higher second pole) gave 2.36 and 3.12 GHz, a
  spread of 1.32, for 7.3 mA at tt against 6.2. The ss_hot figure barely moved, so the spread is the input pair's
  gm over the Miller capacitor, and neither was kept. Seen in opamp_loaded at ss_hot, ff_cold and tt, without
  mismatch.
- **Tail at the edge of saturation.** We widened the tail and bias-unit fingers to 12 um to lower V_DSAT. Seen in
  the operating point of opamp_loaded at ss_cold.
- **Tail margin of 91 mV at ss_cold, second and third attempts.** The row asks for 50 mV above V_DSAT with the input
  common mode 50 mV low, so about 100 mV at rest. A 1.5 times wider input pair (lower V_GS, with vcm from the
  unchanged replica) gave 108 mV at ss_cold, but at ss_hot the pair kept 18 mV and the swing fell to 67 mV. A bias
  unit and a tail at half the current density (twice as wide, replica tail too) gave 105 mV at ss_cold, but the
  swing there fell from 200 to 136 mV and ss_hot left saturation at rest. At 1.08 V the tail, the pair and the
  diode load share one stack with the output swing above it, and each millivolt moved to the tail comes out of
  the pair or the swing, so neither was kept and the row stays open at 76 mV (ss_hot) and 91 mV (ss_cold) at rest.
  Seen in opamp_loaded at ss_cold, ss_hot and tt, without mismatch.
- **A tail replica cannot set its own drain.** A plain replica NMOS has no defined V_DS. The replica now carries
  one bias unit in parallel with an rppd that takes half a unit more, which puts its drain about 0.2 V up, so
  vcm = V_GS + V_DS,tail. Seen in the first operating points of lpf_bias.

- **Common-mode margin of 13 degrees in the filter, 75 in the block bench.** A slow CMFB makes its op-amp's
  common-mode output look inductive, and it resonates with the other op-amp's loop through C2 and R3 near f0, where
  the crossing of R3 leaves the common-mode loop positive. Two 0.125 pF MIMs from the sense nodes straight to the
  sink gates now carry the output common mode past the error amplifier above about 50 MHz, and the worst margin is
  77 degrees. An integrating CMFB (margins of -56 to -79 degrees) and a smaller mirror ratio (9 to 15 degrees) made it
  worse. Seen in the stability bench at tt.
- **Op-amp input noise of 2.9 nV/rtHz.** The tail went from 24 to 29 bias units, the pair from 96 to 128 um and the
  loads in proportion (a stays at 17/20), with the output PMOS trimmed to keep the op-amp within the 6.2 mA it
  drew then: 2.55 nV/rtHz at tt, read in an open-loop noise run of the op-amp outside the project's benches. Each
  op-amp now draws 7.22 mA, since stage 1 took 1.72 times its current for noise (Current split below). A tail at L = 0.3 um carried only
  0.47 mA from its threshold shift, so it stays at 0.5 um. Seen in opamp_loaded at tt.

## Trim bank and test bus

- **Switch too large at ss_hot.** With its well at vdd the PMOS needed about 60 um per unit for R_on C under
  31.8 ps. The well is now tied to the virtual-ground side of each switch, which cuts R_on by about 40%, so 40 um
  serve. Seen in benches/capbank.sp at ss_hot.
- **Code step of 59 fF.** Coupling through the off branches shrank the step. We enlarged the unit MIM and shrank
  the fixed one. Seen in capbank at tt.
- **The 4-unit branch 15% slower than the 1-unit one.** A weak gate pull-up left the off branch lossy. Each bit now
  has local inverters sized with its branch, after which all branches agree within 1%. Seen in capbank at ss_hot.
- **No operating point at ss_cold with code 0.** The off units' inner nodes had only junction leakage as a DC
  path, tiny at -40 C, and gmin and source stepping failed in twelve banks. Each inner node now has a keeper, an
  rhigh of about 120 kohm and a minimum NMOS to vss driven by the bit's complement; the resistor is ten times the
  unit's reactance at 250 MHz, so the off unit still floats at signal frequency. The fixed MIM and the unit were
  re-sized for the changed off junctions. Seen in the stability bench at ss_cold.
- **R_on C over 31.8 ps at ss_cold.** The bench held vcm at 0.65 V, but the bias block gives 0.709 V there; at
  that level the branch reads 26 ps. The bench now takes each corner's vcm. Seen in capbank at ss_cold.
- **Tap-to-tap difference of 0.071 dB.** The input tap sees about 147 ohm of source, the op-amp taps about 50 ohm.
  A 100 ohm rppd in series with each op-amp tap and its dummy brings the difference to 0.03 dB. Seen in
  benches/testbus.sp at tt.
- **Operating point by the transient fallback with the bus off.** With every tap open, the tap node and the
  dummies' node had no DC path but leakage, and at ss_cold the testbus bench's bus-off operating point needed
  ngspice's transient fallback (signoff noted it in the first clean CI run). A minimum NMOS on each node, driven by
  fol_en_b, now pulls both to vss while the bus is off; the figures of the bench and of the filter at tt did not
  move. Seen in benches/testbus.sp at ss_cold.
- **Bus-off current counted the reference.** The testbench's 50 uA reference was on the measured supply. It now
  has its own supply. Seen in testbus at tt.

## Logic

- **Every output undriven after synthesis.** Yosys had no pin directions for the kit cells. The script now reads
  the Liberty with read_liberty -lib before synthesis. Seen in make ctrl.
- **An output tied straight to an input.** The netlist writer named nets in the JSON's port order. It now names
  the input nets first and buffers any output that would share a net. Seen in make ctrl on a trial decoder.
- **Power grid did not fit the flow's core.** Sized from a 20% utilisation, the core was 18 um wide, too narrow
  for the TopMetal1 straps of the kit's stock grid (PDN-0185). The core is now fixed at 60 by 60 um in a 100 um
  die, far more than the 18 placed cells need. Seen in the floorplan of the first ORFS run.
- **An unconstrained output drops out of the worst slack.** A trial SDC that gave an output delay to sel_in alone
  left 14 endpoint checks untimed at the slow corner and still reported 3.2284 ns of setup slack. The timing script
  now counts every output without a timed path, both ways, and the flow bench gives no figure unless that count
  is zero. Seen in flow/sta.tcl at the slow corner.
- **Garbled router count fell back on an earlier one.** The first reader of the route log took the last count
  that read as a number, so a garbled final line would have returned an earlier iteration's count. It now fails
  unless the last count is a number. tests/test_flow_bench.py holds the case.

## Tester procedure

- **Bank law.** f0 goes as 1/C, not 1/sqrt(C), because C1 and C2 scale together. The first draft of the
  procedure's description had the square root, which breaks the review's own example (204 MHz at code 4 predicts
  257 MHz at code 1 only with 1/C). tests/test_trim.py checks the step sizes.

- **Reading term judged on plant Q values the filter never has.** The known-answer tests put Q at 1.6 and 2.5
  against the design 1.932 and read f0 1.6 to 1.7% off, over the 1.5% reading term of the f-3dB budget. The model
  fits BQ1 at the tester's 27 C and 1.2 V with Q of 1.69 (ss) to 2.02 (ff), and the f0 that the tester reads
  sits 2.65 to 3.31% above the fitted one, because the response falls faster than a biquad's above 400 MHz.
  The tester's target was set from the corner runs and takes up the constant part, so only the 0.66% spread adds
  to the f-3dB error. Seen in doc/model_records.md (model, parameters from the model bench at the four corners).

## Filter

- **f0 22% low at code 4.** The first cut, with R = 750 ohm, read 194 MHz at code 4 and trimmed to code 1. The
  op-amps' excess phase, their finite gain and the banks' switch capacitance on the virtual grounds (about 0.5 pF
  per bank at code 7) lower f0 more than the 5% of Cmid that was planned. Every resistor was scaled to 0.76 of its
  starting value (R3 = R4 = 570 ohm), which put the typical run at code 4 with BQ1 at 250 MHz. Seen in
  `signoff sim signoff/lpf.toml response --corner tt`.
- **Trim range short at ff_cold.** With R = 570 ohm the whole run trimmed tt to code 5 and ss_hot to code 2, but
  ff_cold read 256.5 MHz at code 7, more than a step above the 240 MHz target, and the procedure stopped with a range
  error. The spread from ss_hot to ff_cold is about 1.49 in f0, against 1.67 for the bank, so the bank must be
  centred. R3 = R4 = 610 ohm (0.81 of the start, BQ1's R1 = 410 ohm) now puts tt at code 4 and ff_cold at code 7.
  Seen in the first whole `signoff run` and in the response bench at ff_cold.
- **f0 at the corner 8 to 12% below the tester's reading.** The tester reads at 27 C and 1.2 V; at 1.08 V and
  either end of the temperature range BQ1's f0 falls 8 to 12% (fits of each biquad at ss_hot and ss_cold), mostly
  from the op-amps at the low supply. An attempt to predistort every Q onto its target at ss_hot (BQ1's R2 668 ohm)
  dropped f-3dB to 130 MHz, because the op-amps' finite gain droops the low-Q biquads' passband, so it was reverted.
  The tester's target is now the BQ1 f0 that centres the cascade's f-3dB over the four corners, 258 MHz, which puts
  f-3dB between 241 and 272 MHz. Seen in the response bench at every corner.
- **Noise 428 uV at tt, first attempt.** The noise-source listing of the typical run shows BQ3 (resistors and
  op-amp A) as the largest part, then BQ2 and BQ1, with every resistor present among the sources. The impedance
  scaling above is the first attempt and gave 406 uV, still over 400. The second attempt was the op-amp's input
  noise (2.9 to 2.55 nV/rtHz, see above), which with the centred trim gives 390 uV at tt, 340 at ss_cold and
  338 at ff_cold, but 451 uV at ss_hot. The thermal noise grows with temperature, so 400 uV at 85 C asks for about
  366 uV at 27 C. BQ3 at half impedance, tried on the first op-amp, cut 3% of the noise at tt but dropped its op-amps'
  gain-bandwidth to 1.4 GHz, so it was not kept. Seen in the response bench at every corner.

## Benches

- **Stability probes read with the filter's input driven.** The fixture's input source carries an AC value for the
  response runs, and the stability deck left it on, so every probe reading held the filter's own response as well.
  The stability deck now sets both input sources to zero AC before its runs. Seen as B op-amp loop gains of about
  0.95 in the first stability run at tt.
- **Op-amp A's loop gain starts at -180 degrees.** Broken at op-amp A's output, the Tow-Thomas loop through the
  other integrator turns the node's loop gain negative below f0 (an ideal gm-cell Tow-Thomas shows the same), so a
  margin taken from the low-frequency phase is meaningless there. The margin is now read at every fall of |T|
  through unity, as 180 degrees plus the phase wrapped to +-180, and the worst crossing is kept.
  tests/test_measure.py holds both orders of two crossings.
- **Common-mode margins of 12 to 56 degrees.** With the probes fixed, the differential margins at tt are 67 to
  87 degrees but the common-mode ones are as low as 12 degrees (op-amp B, code 0). The crossing of R3 inverts the
  differential loop only, so for the common mode the two-integrator loop is positive, and a CMFB loop gain of about
  10 dB with a pole near 30 MHz does not dominate it. Seen in the stability bench at tt; the CMFB is being reworked.
- **A singular-matrix warning counted as a failure.** The deck runner failed every line that named a singular
  matrix, which ngspice prints during the first Newton steps even when gmin stepping then converges (ff_cold). It
  now fails on errors, aborts, a failed solution and a too-small timestep only.

- **`ac lin 2 f1 f2` returns one point.** ngspice gives a single row, so every single-frequency reading now uses
  `ac lin 1 f f`, and sweeps that need both ends use enough points to land on them.
- **No noise data after `save`.** A noise analysis run after a `save` list has nothing saved. The response bench
  runs .noise before it restricts the saved vectors.
- **Offset deck without a figure.** `meas tran ... avg par('v(outp)-v(outn)')` is not accepted in a control block,
  so all ten mismatch samples printed nothing. The deck now forms the difference with `let` first. Seen in the first
  whole `signoff run` (offset at tt, every sample).
- **pytest missing on a fresh machine.** The test runner had been installed by hand. requirements.txt now pins
  numpy and pytest, and .ci/run installs them. Seen when the tests were first run.
- **Control-language variables.** `$&v[0]` does not index, `$name.txt` drops its text, and string tests in `if`
  failed. The decks use `let` for an element first and `{$name}` inside words.

- **Start-up check blind to a weak latch.** The healthy schematic read about 1e-8 mV of out_diff_mv at every
  corner, because it is almost exactly symmetric and sits on its balanced point whether or not the load is
  bistable. The start-up deck now applies a 200 mV differential kick through the input pins from 150 to 170 ns of
  the 200 ns ramp, 330 ns before the reading. With the cross-coupled pair ten times too wide (the planted
  slipped decimal) the deck reads 687 to 1097 mV over the four corners, and the healthy schematic 6.5e-5 mV at
  tt. Seen in `signoff sim signoff/lpf.toml startup --corner tt` and `signoff run signoff/lpf.toml --only faults`.
- **Stability deck of 668 s at ff_cold.** Twenty-four probe pairs ran in one ngspice process. The bench is now a
  command bench with one run per trim code and biquad, three at a time, each holding all six probe pairs so
  that every loop stays closed. At ff_cold the longest run takes about 2 minutes (code 7, where each AC
  analysis's operating point needs source stepping) and the bench 3.4 minutes. Seen in
  `signoff sim signoff/lpf.toml stability --corner ff_cold`.
- **IM3 bench past its 30-minute time-out with biquad 1 extracted.** The extracted biquad 1 adds some 2,000 fF of
  wiring in many small capacitors, and the two-tone transients with a 10 ps step slowed about threefold (the
  function bench took 16 minutes at tt under load, IM3 did not finish at any corner). The steps are now 80 ps for
  IM3 at 90 and 100 MHz, 40 ps at the band edge and 20 ps for the function bench, and the window starts after
  20 ns of settling rather than 50 ns. At tt, IM3 read -70.57 dBc with 80 ps and 40 ps over the new window and
  -70.65 dBc over the old one, and the function bench's rejection read 32.21 dB with 10 ps and 32.47 dB with
  40 ps, which is why it keeps 20 ps. Seen in the first whole CI run with biquad 1 extracted and in
  `signoff sim signoff/lpf.toml im3 --corner tt`.
- **Start-up fault run near its time-out.** With biquad 1 extracted, the start-up transient under the planted
  slipped decimal, whose op-amps latch, took about 25 minutes at each corner against signoff's 30-minute time-out
  for a run, where a time-out would leave the fault uncaught. A 250 ns transient still took 11 minutes and a
  relative tolerance of 1e-3 did not help much, and a shorter run would give a weak latch less time to grow, so
  the deck keeps its 500 ns and the bench's time-out is 60 minutes. Seen in the whole CI run and in
  `signoff sim signoff/lpf.toml startup --corner tt` on a patched copy.
- **The latched run still half of CI.** The start-up deck now watches every op-amp's differential output with a
  behavioural source in the testbench and stops the transient once one is held over 100 mV apart after 300 ns,
  long after the kick has died away. The healthy run is unchanged (7.138 mV and 0.0003 mV at tt, 76 s), and the
  patched copy stops with 1026 mV after 12 minutes instead of about 25. Seen in
  `signoff sim signoff/lpf.toml startup --corner tt` on a clean and on a patched copy. In the whole CI run the
  four latched corners ran in two waves of about 11 minutes, so the faults still took 23 of its 50 minutes.
- **Test-bus bench floors.** The off capacitance of each tap was read as the magnitude of the admittance's
  imaginary part, so an inductive tap read as a positive capacitance, and the worst compression started at 0 dB,
  so an expansion read 0 dB. The bench now keeps the sign of both. tests/test_block_benches.py holds an
  inductive tap and an expanding path.

## Gain in biquad 2

- **BQ2's Q 5 to 6% low with 6 dB.** With R4 = 2R and R3 = R/2, BQ2's fitted Q fell from 0.671 to 0.700 over
  the corners to 0.637 to 0.657. R3 = R/2 doubles op-amp B's error term 1/(A0 w R3 C2), and op-amp A's heavier
  load cut its in-filter gain-bandwidth at tt from 2.58 to 2.35 GHz. With each op-amp's error taken as its noise
  gain over its open-loop gain, the first-order Q error is -4.6% at 6 dB and -3.3% at 4.5 dB, and R2 must go up
  to restore it. R2 = 402 ohm (at R = 634 ohm) now holds Q within 1% at every corner. The same hand model put f0
  2.5% low where the fits showed -0.7 to +0.4%, so f0 was re-centred from simulation. Seen in fixed-code AC runs
  of the whole filter, fitting each biquad from its node voltages.
- **6 dB is more than the op-amp can swing.** The output PMOS leaves saturation 200 mV above vcm at ss_cold, and
  with 6 dB BQ2's outputs peak at 2.87 times the source near 214 MHz at ss_cold, 215 mV per side for two 150 mVpp
  tones. BQ2 now has 4.5 dB (R4/R1 = 1.68, R3 = R/1.68), which peaks at 192 mV with the restored Q and reads
  354 uV of noise at ss_hot, inside the 10% margin. 4 dB would read about 362 uV and 5 dB peaks near 203 mV.
  Seen in opamp_loaded at ss_cold and the response bench at ss_hot.
- **ss_hot, not ss_cold, has the least swing.** opamp_loaded.swing_mv reads 102 mV at ss_hot, 200 at ss_cold,
  306 at tt and 372 at ff_cold. vcm is 0.743 V at 1.08 V and 85 C, so the output PMOS keeps only 125 mV above its
  V_DSAT at rest. This is also why ss_hot has the worst 90/100 MHz IM3. A 20 mV lower vcm (the bias block's
  headroom rppd at 14 um) gave 125 and 219 mV of swing and 1 dB more band-edge IM3, but the tail margin fell to
  59 mV at ss_hot and 75 mV at ss_cold, so it was not kept. Seen in opamp_loaded at every corner.
- **Band-edge IM3 hardly moves with BQ2's gain.** At ss_cold it read -41 dBc at unity gain, -39.1 at 4.5 dB and
  -38 at 6 dB. A two-tone transient that reads every op-amp output puts BQ1's output at -43.5 dBc already, where
  its op-amps have an open-loop gain of about 10 at 240 MHz. The stretch row stays missed by under 1 dB at ss_hot
  and ss_cold. Seen in the im3_edge bench at ss_cold.
- **f-3dB pushed up when Q was restored.** It read 241 to 271 MHz, with ff_cold 4 MHz from its limit. BQ2's and
  BQ3's resistors went up 4% to R = 634 ohm, which cost 2.3 uV of noise at ss_hot. Seen in the response bench at
  the four corners.
- **Gain by R1 instead of R4, measured and not kept.** R1 = R/1.68 with R3 = R4 = R read 324 uV at ss_hot against
  356 uV, with BQ1's Q slightly lower from the heavier load. It was a fixed-code run only, and the plan's R4 = G R
  keeps BQ1's load and the tester's level, so it stays a lever for later.

## Layout of biquad 1

- **Taps joined only through the substrate.** LVS reported two ptap strips that reach their net only through the
  substrate, because the check wants taps joined in metal. Every tap's Metal1 is now joined. Seen in a test cell
  with `signoff run --only lvs`.
- **MIM.e and TM1.b at the CMFB capacitors.** The kit's cmim PCell draws its TopMetal1 inside the MIM on small
  capacitors (0.24 um in at 3 um), so straps butted to the MIM edge left a notch. Straps now overlap the plate by
  1 um or more. Seen in the op-amp's DRC.
- **Off-grid vias.** Vias placed on a 1 nm grid broke TV1.a and the grid checks, and bank port centres off the
  5 nm grid broke Via3 in the biquad. Every coordinate now snaps to 5 nm. Seen in the bank's and the biquad's DRC.
- **Switches placed 10.5 um low in the bank.** The PCell draws its active area in several pieces and the script
  read one of them, which gave about 3,000 DRC errors. Shapes are now read as merged regions. Seen in the bank's
  DRC.
- **Switch coupling into vg.** Each switch coupled its plate to vg by about 7 fF, mostly through the PCell's
  interdigitated Metal1, and seven separate vg wells had 201 um of edge. One shared well (78.5 um of edge) and
  mirrored switch pairs, gates facing gates, cut the gate-line coupling into vg from 27 to 18 fF. Moving the
  PMOS drain joins beyond the fingers saved only 0.5 fF per switch. Seen in `signoff extract` of the bank.
- **Bits interacting through their buses.** Bits 1 and 2 coupled by 9.8 fF through parallel buses and risers,
  so code 6 read 10.6 fF short of its bits. Buses 1.5 um apart and risers 1.8 um apart bring it to 5.5 fF. Seen
  in the bank bench on the extracted bank at tt.
- **Extracted bank 3.4% above the schematic.** The drawn couplings (vg to out, the plates to out and vg) and the
  bottom-plate sheet put 921 fF at mid code against 890 fF, so BQ1 read 252 MHz where the schematic read 260 MHz,
  and the bank's range fell from 1.666 to 1.614. The fixed MIM is now 19.47 um tall instead of 20.48 um and the
  schematic bank carries the extracted couplings as wire loads, so the schematic and the extracted bank read
  672.7 and 671.1 fF at code 0 and 1101.1 and 1102.6 fF at code 7. Seen in the bank bench at tt, on the
  schematic and on the extraction.
- **No well capacitance in the extraction.** Magic gives no NWell-substrate junction, so each bank's switch well
  (about 49 fF at 0.67 V from the kit's well diode) is missing from the extracted biquad 1. The schematic's Cwvg
  now holds it, and a stability run with biquad 1 on its schematic stands in (signoff/pending,
  doc/crossings.md).

## Model

The model (lpf/model.py) solves each biquad's differential half-circuit from its node equations, with every
op-amp as a voltage source of its in-situ gain. The model bench (benches/model.py) reads that gain, the trim bank,
the rppd resistors, the op-amp's input admittance and noise and the test-bus taps from block runs at the corner
and at the tester's 27 C and 1.2 V, with biquad 1 extracted. Its figures are the model's, and the bench also
trims and simulates the transistors for the comparison.

- **Gain fit off by up to 94%.** A fit of one zero and two poles missed op-amp A's in-situ gain, which falls from
  49 to 32 between 1 and 30 MHz with little phase (a pole-zero doublet near 6 MHz), and op-amp B3's gain above
  1 GHz. Three zeros and four poles over 1 MHz to 1.3 GHz fit every gain within 0.35%. A right-half-plane pole
  above the band is a fitting artefact, and the model never evaluates the gain there, so only one inside the band
  fails the fit. Seen in the model bench's in-situ runs at tt.
- **Bank C with a hump.** The bank read 821 fF at 1 MHz, 864 fF at 64 MHz and 851 fF at 400 MHz at code 3, with a
  series R of -2.5 kohm at 1 MHz. The block deck's common-mode node followed vcm through an ideal controlled
  source, so the AC that the test bus and the op-amp put on vcm in the same run reached every bank's reference. The
  node now follows vcm through a 1 s low-pass, and the bank reads a flat 854 fF from 30 MHz up, as in a separate
  deck with the bank alone. Seen in the model bench's block run at tt.
- **BQ1 read 1.9% high, and ff_cold trimmed to code 7.** The first model read BQ1's f0 at 264.7 MHz at tt and
  code 3, against 259.9 MHz on the transistors. At tt this put the tester's step from code 4 to code 3 at a tie, so
  half of the mismatch draws stopped at code 4 and the residual read 4.5%. At ff_cold the model trimmed to code 7
  against the transistors' 6, and the f-3dB error was 7.4%. Besides the bank hump above, three terms were missing
  or too coarse: the op-amp's input conductance, taken as its band mean of 96 uS although it grows from 2 uS at
  10 MHz to 330 uS at 1 GHz; the bank as one series R and C at 250 MHz, although its R falls from 5 to 2 ohm between
  200 and 300 MHz; and the drawn biquad's own coupling from each op-amp's output to its input, 4.2 and 3.1 fF beyond
  the bank's estimate, which the bench now reads from the extracted netlist. With both tables over frequency and
  the coupling, BQ1 reads 261.4 MHz at tt and the codes agree at every corner. Seen by comparing the model's BQ1
  response with AC runs of the filter at code 3 under the tester, with biquad 1 on its schematic and extracted
  (decks outside the project's benches), and in the model bench at every corner.
- **The input tap loads the pin.** Selected, the input tap adds about 100 fF to the filter's input pin, against
  10 fF when off, so the tester's input reading at 500 MHz is not the pin voltage of the BQ1 reading. The model
  reads the input with its tap on and BQ1 with it off, and BQ1's op-amps are read with BQ1's tap selected. Seen in
  the model bench's block run.
- **What is left.** A KCL on the node voltages of the extracted biquad 1 under the tester, with the model's shunts
  at the op-amp inputs, gives C1 and C2 of 860 to 862 fF from 20 to 515 MHz at code 3, against 858 fF in the model,
  and about twice the model's loss above 200 MHz (15 against 8 uS at 258 MHz, 65 against 33 uS at 515 MHz). The
  extracted wiring at the op-amps' inputs (to the tail and stage 1, about 10 fF) is not in the model, whose op-amp
  input comes from a schematic op-amp. The model reads BQ1 0.4 to 0.7% high, and f-3dB 0.5 to 0.9% high, at every
  corner.
- **ff_cold trims close to a tie.** The transistors read BQ1 at 263.3 MHz at code 6, 5.3 MHz above the target,
  and the 1/C law puts code 7 at 248.2 MHz, 9.8 MHz below it, so the tester stays at code 6. In the model, 22% of
  3000 mismatch draws step on to code 7 and land near 250 MHz, 246.6 MHz at the lowest (doc/model_records.md),
  so the residual reads 2.7 to 2.9% there against about 0.5% at the other corners. The model's reading, 0.7% high,
  moves this share, so it is a model figure only.
- **A bank-unit slip stops the model's tester.** The planted fault was first to be a bank unit at half its area in
  the bank's schematic, which the model reads for all three biquads while the transistors keep the drawn bank in
  biquad 1. At tt the model disagreed by 6.3% and the transistors' f-3dB left its limit (280.5 MHz), but at
  ff_cold the model's tester read 339.8 MHz at code 4 and stopped with a range error, and a unit at twice its area
  stopped it at ss_hot and ss_cold. A run that stops catches nothing, so the fault is now a Miller capacitor at
  twice its area in the op-amp's schematic, from which the model takes each op-amp's input admittance: at
  ff_cold the model's tester steps on to code 7 (253.5 MHz read there) where the transistors' stays at code 6
  (263.4 MHz), and the f-3dB error is 5.72%, while tt, ss_hot and ss_cold keep their codes and stay under 0.8%.
  Seen in the model bench at the four corners on patched copies.

## Layout of biquads 2 and 3

Biquads 2 and 3 are drawn by biquad 1's script, which takes the cell's name and reads the resistor lengths of that
cell's own schematic. The figures below come from `signoff sim signoff/biquadN.toml biquadN --corner
tt,ss_hot,ff_cold --schematic` at 3a1a790 and from `signoff run signoff/biquadN.toml` at 06a8474 (extracted, at
code 4).

| Block | Row | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| BQ2 schematic | gain at 20 MHz (dB) | 3.84 | 3.57 | 3.91 |
| BQ2 extracted | gain at 20 MHz (dB) | 3.84 | 3.58 | 3.92 |
| BQ2 schematic | gain at 500 MHz (dB) | -8.08 | -11.55 | -4.76 |
| BQ2 extracted | gain at 500 MHz (dB) | -8.63 | -12.05 | -5.35 |
| BQ3 schematic | gain at 20 MHz (dB) | -0.48 | -0.73 | -0.38 |
| BQ3 extracted | gain at 20 MHz (dB) | -0.48 | -0.73 | -0.38 |
| BQ3 schematic | gain at 500 MHz (dB) | -13.36 | -16.51 | -10.32 |
| BQ3 extracted | gain at 500 MHz (dB) | -13.83 | -16.95 | -10.83 |

- **The column outgrows a fixed op-amp pitch.** With op-amp B 100 um above op-amp A, the top row's M4 jogs reach
  the b_input track once the four resistor lengths add up to more than 19.4 um. BQ2's 18.1 um left only 7%, so a
  longer R in its schematic would have shorted xbp to xbn at the next make. Op-amp B's height now follows the
  column in whole um, with the b_input track 2.5 um below it. With every length 25% longer the pitch becomes 103,
  104 and 101 um, and all three biquads pass DRC and LVS. BQ2 at twice its lengths (117 um) passes too. Seen in
  `signoff run --only drc,lvs` on a copy with scaled schematics.
- **BQ3's bench read -30 dB in the passband.** Its first deck left op-amp B's outputs apart from the outp and outn
  nodes, as lpf_core does for the stability probes, so the outputs floated. lpf_top joins them, and the deck now
  does too. Seen in the schematic run at the three corners.
- **BQ2 reads 3.6 to 3.9 dB, not 4.5 dB.** R4/R1 gives 4.5 dB, and the op-amps' finite gain takes 0.6 to 0.9 dB
  with BQ3's 634 ohm as the load. The rows are bounded around the schematic's figures.
- **A lost C1 bank is not seen at 20 and 500 MHz.** Edited copies of the schematic decks with one device left out
  show that a lost R1, R2, R3, R4 or C2 reads outside the rows at some corner. Both C1 banks of BQ2 lost read
  -3.0 dB at ff_cold, 0.5 dB above the bound, which the layout's 0.5 dB lower stopband would nearly use up. One
  C1 bank of BQ2 moves the 500 MHz gain at ff_cold from -4.8 to -4.0 dB, and a lost C1 bank in BQ3 moves it by
  2.9 dB at most, both inside their bounds.
- **Schematic biquads in the level file.** benches/lpf_levels.spice included the schematics of biquads 2 and 3.
  Now that the filter's rows take both from their layouts, the file no longer includes them, so that no deck holds
  two definitions of one cell.

The filter's rows now run with all three biquads extracted. `signoff sim signoff/lpf.toml response --corner tt -j 2`
gave these nominal figures before (biquad 1 extracted, at 8440073) and after (all three, at 5634c9c). The
10 mismatch samples of the f-3dB row ran too, and the run took 595 s before and 1,266 s after. Without them
(`--samples 0`) it took 102 s and 208 s.

| Figure | BQ1 extracted | BQ1 to BQ3 extracted |
|---|---|---|
| trim code | 3 | 3 |
| f-3dB (MHz) | 257.26 | 255.02 |
| rejection (dB) | 32.20 | 32.51 |
| ripple (dB) | 0.219 | 0.362 |
| noise (uVrms) | 307.7 | 307.6 |
| f-3dB over 10 samples (MHz) | 253.41 to 256.93 | 252.22 to 255.69 |

- **Twice the run time with three extractions.** The extracted biquads 2 and 3 add about 2,150 fF of wiring each,
  as biquad 1 does, and the response bench's nominal run took twice as long. The transient benches (im3, function, startup) were not
  run with the three extracted, and their time-outs were set with biquad 1 alone extracted.

## Rejection at 499 MHz

The stretch row asks for 35 dB at 499.2 MHz at tt after trim. At 8440073 the response bench read 32.20 dB at
257.26 MHz (code 3), against 34.55 dB for an ideal sixth-order Butterworth at the same f-3dB, so the op-amps cost
2.35 dB. Every figure here is from `signoff sim signoff/lpf.toml response --corner C` with biquad 1 extracted and
biquads 2 and 3 on their schematics, unless it says the model.

### Hand calculation

We split the loss with the model (lpf/model.py, parameters from the model bench at tt on 8440073, code 3), which
reads 32.09 dB at 259.3 MHz, a loss of 2.05 dB against the transistors' 2.35. Each biquad's response is the
ratio of its output to its input node, fitted with a second-order magnitude from 10 to 400 MHz
(lpf/measure.py biquad_fit). The ideal reference puts every f0 at the cascade's f-3dB with the design Q.

| term | f0, MHz | Q | f0 shift, dB | Q shift, dB | beyond the fit, dB | total, dB |
|---|---|---|---|---|---|---|
| input pin | | | | | | -0.40 |
| BQ1 | 253.7 | 1.912 | +0.48 | +0.01 | -0.62 | -0.13 |
| BQ2 | 263.4 | 0.693 | -0.25 | +0.09 | -0.34 | -0.50 |
| BQ3 | 281.2 | 0.487 | -1.11 | +0.39 | -0.29 | -1.01 |

The in-situ op-amp gains are 9.6 to 11.9 at 258 MHz (phase -75 to -88 degrees) and 5.4 to 6.4 at 499 MHz. At
499 MHz each virtual ground carries a fifth or so of its op-amp's output, so every integrator loses part of its
slope there; that is the "beyond the fit" column and the input pin, whose voltage rises as BQ1's input stops
looking like a virtual ground. These terms take 1.65 dB. The rest is BQ2 and BQ3 running with Q 2% and 6% low,
which the cascade pays for with higher f0 to hold its f-3dB. At ss_hot the Q values are 0.677 and 0.477, so
the existing R2 values do not reach the design Q at the slow corner either.

For an ideal cascade with the design Q values, we searched the f0 of BQ2 and BQ3 against BQ1's
(scripts/predistort.py best_stagger). At the same f-3dB the best is 0.98 and 1.12 to 1.14 times BQ1's f0, and
it gains only 0.16 dB over equal f0, so staggering alone cannot close 2.8 dB. The rest has to come from a lower
f-3dB at tt, and the f-3dB row at ss_hot sets how low: the tester trims at 27 C and 1.2 V, and at ss_hot f-3dB
sits 6% below BQ1's reading (236.31 against 251.69 MHz), against 1% below at tt.

Two further points came out of the runs. The f-3dB falls about 9% a code at tt (257.26 MHz at code 3, 234.23
at code 4) while BQ1's reading falls 6%, so a code costs more f-3dB than the bank's 1/C law says. The tester's
walk can also stop one code short of the nearest: at 245 MHz the ss die starts at code 2 (235.3 MHz read), the
1/C law puts code 1 at 255.8 MHz, no nearer, and it stays at code 2 although code 1 reads 251.9 MHz.

### Target rule

scripts/trim_target.py takes the response runs at the four corners. For each run it forms the read f0 window
over which the tester keeps that code (half the distance to each neighbour's f0), scales it by the run's own
f-3dB over read f0, and returns the lowest target on a 0.5 MHz grid for which every window stays within 225 to
275 MHz and a replay of the tester on the run's own readings keeps every code over +-1.3% of the target, 2.5
times the model's spread of the trimmed cutoff over mismatch at tt (0.53%). A target that moves a code, or
makes the tester read a code the run did not, needs new runs, and the script says so. Runs of one corner at
several targets pool their readings. Given the model bench's saved parameters (`--draws`), it also asks that the
model's tester keep the corner's code on each of the bench's 300 mismatch draws.

- **Target on the edge of the tester's walk.** The first pass of the rule held the codes over +-0.6% only and
  gave 247.5 MHz for C. Every corner held its rows, but the model bench at ss_hot read a trim residual of 4.07%:
  105 of its 300 mismatch draws stopped at code 2 (the walk above), down to 219.5 MHz. On the transistors the
  ss die stops at code 2 below about 246 MHz, 0.6% under 247.5. With +-1.3% the replay alone gives 249.0 MHz,
  where the model still puts 3 of the 300 ss draws at code 2, and with the draws the rule gives 249.5 MHz, where
  every ss draw keeps code 1 (240.3 to 247.4 MHz) and every tt draw code 4. The model bench at ss_hot then reads
  a residual of 0.51%. Seen in the model bench at ss_hot at both targets and in
  `python3 scripts/trim_target.py RUNS --draws PARAMETERS` on the response runs at 247.5 and 249.5 MHz and the
  model bench's parameters at tt, ss_hot and ff_cold.

### Attempts

| attempt | tt | ss_hot | ss_cold | ff_cold | worst ripple | worst noise |
|---|---|---|---|---|---|---|
| 8440073, target 258 MHz | 257.26 MHz, 32.20 dB, code 3 | 236.31, 35.62 | 256.11, 33.50 | 265.43, 30.79, code 6 | 0.80 dB | 353 uV |
| A: predistortion, target 258 MHz | 255.86, 33.58, code 3 | 235.55, 37.07 | 254.72, 34.91 | 263.69, 32.17, code 6 | 0.78 | 348 |
| B: target 251.5 MHz | 234.23, 35.66, code 4 | 236.31, 35.62 | 256.11, 33.50 | 247.70, 33.39, code 7 | 0.97 | 353 |
| C: staggered predistortion, target 249.5 MHz | 240.90, 35.77, code 4 | 242.83, 35.74 | 261.24, 33.59 | 254.02, 33.49, code 7 | 1.31 | 346 |

ss_hot and ss_cold are at code 1 in every row. A and B ran on 8440073 with only the change described. C is the
commit that brings this note, and its first runs at 247.5 MHz read the same codes and figures.

- **A, predistortion against the in-situ gain.** We scaled R1, R3 and R4 of BQ2 and BQ3 together to put their
  f0 at BQ1's and set R2 for the design Q, both at ss_hot in the model, iterating on the biquad fits
  (`scripts/predistort.py model_parameters.json --stagger 1 1` on the model bench's ss_hot parameters): BQ2
  4.89/3.15/2.80/8.39 um and BQ3 5.13/2.43/5.13/5.13 um for R1 to R4 (the script now prints 2.42 um for BQ3's
  R2, from a finer convergence). The loss at tt fell from 2.35 to 1.25 dB and f-3dB moved 1.4 MHz down,
  which gave 33.58 dB. Every binding row of the response held, and the noise fell by 1 to 2%, but the stretch
  was missed. The target rule on A's runs gives 259.5 MHz, and no target both keeps ss_hot's window above
  225 MHz (252.02 MHz at least) and holds tt at code 4 over +-1.3% (about 250 MHz at most). Not kept.
- **B, target alone.** The rule on 8440073's runs, with the first pass's +-0.6%, gives 251.06 MHz as the lowest
  target, set by ss_hot's window, and 251.5 MHz on the grid. tt reads 244.01 MHz at code 4 and moves there, and
  ff_cold moves to code 7. It reached 35.66 dB with every response row held, but tt sits at 234.23 MHz and the
  tie between codes 3 and 4 is only 0.6% above the target, so the final +-1.3% admits no target that keeps tt at
  code 4. Not kept.
- **C, staggered predistortion with the rule's target.** As A, but with BQ2 and BQ3 at the ideal cascade's
  best stagger, 0.98 and 1.14 times BQ1's f0 at ss_hot (`--stagger 0.98 1.14`): BQ2 5.01/3.24/2.87/8.59 um and
  BQ3 4.46/2.05/4.46/4.46 um. The script prints 5.00 and 8.58 um for BQ2's R1 and R4, because it fits the rppd
  line at ss_hot where our first pass used tt, 0.2% apart with the same ratio. With Q restored and BQ3 above
  BQ1, the passband holds up closer to the edge, so f-3dB sits 3.6% below BQ1's reading at ss_hot instead of
  6.1%, and 1.4% below at tt code 4 instead of 4.0%. The rule then gives 249.5 MHz. At tt the loss is 2.20 dB
  against B's 3.78 dB at a 6.7 MHz higher f-3dB. tt trims to code 4 with 1.5% to the tie with code 3, and
  f-3dB runs from 240.90 to 261.24 MHz. Kept.

### The kept design at every corner

C was run with `signoff sim signoff/lpf.toml BENCH --corner C --samples 0` for the benches below, at the
first target of 247.5 MHz. Every corner's tester picks the same code at 249.5 MHz (tt 4, ss 1, ff_cold 7) and
reads no code those runs did not read, apart from ff_cold's code 6 on its way to code 7, so the decks and figures
are the same. Biquad 1 is extracted, biquads 2 and 3 are on their schematics.

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| function, rejection of 499.2 MHz below 62.4 MHz | 36.00 dB | 35.98 dB | 33.93 dB | 33.73 dB |
| im3, 90 and 100 MHz | -69.75 dBc | -54.38 dBc | -62.07 dBc | -74.13 dBc |
| stability, differential and common-mode margin | 60.22 and 78.11 deg | 63.27 and 91.92 deg | 59.13 and 82.69 deg | 60.18 and 72.32 deg |
| model, f-3dB error against the transistors | 0.71% | 0.46% (at 249.5 MHz) | not run | 0.72% |

With 10 fixed-seed mismatch samples at tt (`signoff sim signoff/lpf.toml response --corner tt --samples 10`)
every sample trims to code 4, f-3dB runs from 237.53 to 240.59 MHz and the rejection from 35.88 to 36.15 dB.
At tt the supply bench reads 37.358 mA and the start-up bench 7.14 mV of common-mode error and 0.0003 mV of
differential output. Every row run here holds; offset and start-up at the other corners were not run again. The model bench at ss_hot on the kept design, fed back to `scripts/predistort.py --stagger 0.98 1.14`, asks for resistor changes of 0.3% at
most, so the op-amps' new loads barely moved the fits the values came from.

At the crossings of benches/crossings.toml (`signoff sim benches/crossings.toml response --corner X -j 2
--samples 0`) f-3dB stays within its limits at 249.5 MHz:

| crossing | f-3dB, rejection, code | at 258 MHz on 8440073 |
|---|---|---|
| ss_cold_typical | 245.32 MHz, 35.39 dB, code 4 | 262.96 MHz, 31.9 dB, code 3 |
| ff_hot_low | 240.09 MHz, 35.21 dB, code 7 | 249.93 MHz, 32.54 dB, code 6 |
| ss_hot_bcs | 235.75 MHz, 35.76 dB, code 7 | 245.67 MHz, 33.15 dB, code 6 |
| ff_cold_wcs | 263.85 MHz, 32.89 dB, code 1 | 257.8 MHz, 32.82 dB, code 1 |

- **Planted Miller fault no longer caught.** tests/faults/miller_double.patch fails the model's agreement only
  where the model's tester and the transistors' pick different codes, because the fault moves the model's BQ1
  reading by about 0.3%. At 258 MHz that was ff_cold (code 7 against 6). At 249.5 MHz both pick the same code at
  every corner, and the model bench on a patched copy reads f-3dB errors of 0.72% (tt), 0.49% (ss_hot), 0.63%
  (ss_cold) and 0.71% (ff_cold), all inside the 4% row, so the fault check would fail and the patch's own
  account of ff_cold no longer holds. At 247.5 MHz it was caught at ss_hot (8.4%), through the walk's stop at
  code 2 above. The design is not moved for the fault's sake, so this stays open: the fault needs a slip that
  the model misses by more than a code's worth of trim, not one that rests on a tie.

## Predistortion and target on the extracted cascade

The values of the rejection work came from runs with biquads 2 and 3 on their schematics. We ran them again with
the three biquads extracted (`signoff sim signoff/lpf.toml response --corner tt,ss_hot,ss_cold,ff_cold
--samples 0` and the model bench at ss_hot and ff_cold, at c2170d6 with the layouts rebuilt from the new
resistor lengths).

- **Predistortion.** `scripts/predistort.py --stagger 0.98 1.14` on the model bench's ss_hot parameters asked for
  BQ2's resistors 0.2 to 0.5% longer (R1 to R4 at 5.03, 3.25, 2.88 and 8.63 um) and left BQ1 and BQ3 within
  0.1%. We took BQ2's new lengths, so its layout was redrawn by the next make.
- **Target.** `scripts/trim_target.py` on the four response runs with the new lengths gives 249.0 MHz as the
  lowest target and accepts anything from 246.24 to 256.17 MHz. The windows are tt code 4 from 234.1 to
  250.9 MHz, ss_hot code 1 from 227.5 to 248.3 MHz, ss_cold code 1 from 244.9 to 267.3 MHz and ff_cold code 7 from
  241.5 to 255.7 MHz. The target stayed at 249.5 MHz at that point.
- **Figures with the three extracted.** f-3dB reads 238.25 (tt), 241.28 (ss_hot), 259.75 (ss_cold) and
  251.51 MHz (ff_cold), the rejection 36.17 dB at tt and 33.84 dB at worst, ripple 1.21 dB at worst and noise
  346.2 uVrms at ss_hot. Extraction moved f-3dB by 0.3 to 2.7 MHz against the schematic biquads.
- **Model 1.1 to 1.9% above the transistors.** With only biquad 1 extracted the model read within 0.5 to 0.9%.
  With the three extracted it reads 1.9% (tt), 1.1% (ss_hot) and 1.6% (ff_cold) high, at the transistors' own
  codes. The extracted wiring on the virtual grounds and outputs is not in the model, which takes its R and C from
  single devices. The row allows 4%, so the model was left as it is.
- **Target moved to 250.0 MHz with stage 1 at 1.72 times its current.** With the op-amp of the noise work
  merged (f3d3552), the same four runs read f-3dB of 235.09 (tt), 237.60 (ss_hot), 257.26 (ss_cold) and
  247.60 MHz (ff_cold) at codes 4, 1, 1 and 7, 36.81 dB of rejection at tt and 312.9 uVrms of noise at ss_hot.
  `scripts/trim_target.py` found no target that holds every code over +-1.3%. A replay on the runs' readings
  keeps tt at code 4 up to 251.5 MHz and the ss corners at code 1 from 249.0 MHz, where their first choice from
  the code-4 reading becomes code 2, which the runs did not read. The model's 300 draws at ss_hot and ff_cold keep
  their codes at every target from 249.0 to 251.0 MHz. We set the target to 250.0 MHz, 0.4% above the ss edge
  and 0.6% below the tt edge, where every run keeps the code it was run at, so the figures above stand.
  Re-centring the windows by BQ1's resistors was not tried.
- **Planted Miller fault missed.** With the target at 249.5 MHz and the three biquads extracted, the model bench on
  a copy with tests/faults/miller_double.patch read f-3dB errors of 1.91% (tt) and 1.42% (ss_cold), with the
  model and the transistors at the same code, so the fault is not caught. Every op-amp in the filter now comes
  from a layout, so the doubled Miller MIM reaches only the model's op-amp input admittance, about 0.3% of BQ1's
  reading. The case stays in the fault list and in signoff/pending as a miss.

## Op-amp bias point and noise

The operating points below come from an .op of the opamp_loaded deck (the run.sp that
`signoff sim signoff/lpf.toml opamp_loaded --corner tt,ss_hot,ss_cold,ff_cold --samples 0` writes, its control
block replaced by `op` and a print of each device), on the schematic at commit 8440073. Currents are per device.

| device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tail, I / V_DS / V_DSAT | 1.375 mA / 0.237 / 0.151 V | 1.607 mA / 0.257 / 0.181 V | 0.960 mA / 0.207 / 0.116 V | 1.074 mA / 0.197 / 0.119 V |
| pair, gm / gds / V_GS | 9.76 / 0.58 mS / 0.432 V | 9.35 / 0.93 mS / 0.486 V | 8.97 / 0.54 mS / 0.502 V | 9.76 / 0.40 mS / 0.385 V |
| pair, V_DS / V_DSAT | 0.400 / 0.146 V | 0.210 / 0.177 V | 0.255 / 0.115 V | 0.610 / 0.113 V |
| diode load, gm / V_SG | 3.82 mS / 0.563 V | 3.86 mS / 0.613 V | 3.45 mS / 0.618 V | 3.68 mS / 0.514 V |
| cross pair, gm | 3.25 mS | 3.28 mS | 2.93 mS | 3.13 mS |
| output PMOS, I / gm / gds | 2.31 mA / 23.9 / 1.13 mS | 2.41 mA / 21.8 / 1.54 mS | 1.40 mA / 19.4 / 1.06 mS | 2.06 mA / 25.4 / 1.00 mS |
| output PMOS, V_SD / V_DSAT | 0.526 / 0.193 V | 0.342 / 0.218 V | 0.380 / 0.145 V | 0.725 / 0.162 V |
| sink, gds | 0.70 mS | 0.62 mS | 0.55 mS | 0.77 mS |
| vcm (replica V_GS + replica tail V_DS) | 0.669 V | 0.743 V (0.482 + 0.261) | 0.709 V | 0.582 V |

- **DC gain.** Stage 1 gives gm_in / (gm_diode - gm_cross + gds_pair + gds_diode + gds_cross), at tt
  9.76 / (3.82 - 3.25 + 0.58 + 0.18 + 0.15) = 6.6, or 16.4 dB. Stage 2 gives gm_out / (gds_out + gds_sink + G_L),
  where R1 and R4 of the network in parallel (about 340 ohm, so G_L near 2.9 mS) dominate: 23.9 / 4.8 = 5.0, or
  14 dB. The product, 30.4 dB, matches the 30.6 dB read. At ss_hot the pair keeps only 0.21 V of V_DS and the
  output PMOS 0.34 V of V_SD, so their gds rise to 0.93 and 1.54 mS: 9.35 / 1.84 = 5.1 and 21.8 / 4.8 = 4.5, or
  27.2 dB against 27.5 read. The network caps stage 2 at gm_out / G_L of about 8, so 35 dB needs stage 1 near 7
  at ss_hot with a pair that is barely saturated.
- **Swing at ss_hot.** The output PMOS keeps 1.08 - 0.738 = 0.342 V of V_SD at rest against its V_DSAT of
  0.218 V, so 124 mV at rest and 102 mV in the sweep, where its V_DSAT grows with the current. 240 mV needs the
  output common mode at about 1.08 - 0.218 - 0.24 = 0.62 V, 0.12 V below vcm.
- **Tail margin.** The tail sits at vcm - V_GS,pair: 0.709 - 0.502 = 0.207 V at ss_cold against 0.116 V of
  V_DSAT (91 mV), and 0.743 - 0.486 = 0.257 V against 0.181 V at ss_hot (76 mV). At ss_hot stage 1's stack is
  1.08 V = V_SG,diode 0.613 + V_DS,pair 0.210 + V_DS,tail 0.257, and the three saturation voltages
  (0.613 + 0.177 + 0.181 V) leave 109 mV to share between the pair and the tail, against the 150 mV that 100 mV
  for the tail and 50 mV for the pair ask. Moving vcm only moves this margin between the tail and the pair. With
  the inputs and outputs at one vcm the swing adds a third claim: the tail wants vcm at 0.486 + 0.181 + 0.1 =
  0.77 V or more, the swing 0.62 V or less, 0.15 V apart at ss_hot and 0.04 V at ss_cold.
- **Gain-bandwidth spread.** The pair's gm moves only from 9.35 mS (ss_hot) to 9.76 mS (ff_cold), a ratio of
  1.04, while the MIM corners move the Miller capacitor by 10% each way (cap_wcs over cap_bcs, 1.22). Together
  1.27, and stage 2's pole at 250 MHz (gm_out 21.8 against 25.4 mS) gives the rest of the 1.36. The capacitor's
  corner alone takes most of the 1.3 budget, so no sizing of the pair reaches it.
- **Op-amp share of the noise.** The model of the tt run (`signoff sim signoff/lpf.toml model --corner tt
  --samples 0`) reads 312 uV, 219 uV with the op-amps noiseless, so the six op-amps give 223 uV, 51% of the
  power, from 2.6 nV/rtHz at the input of each. By hand the pair and its loads give
  sqrt(2 x 4kT x 0.7 / gm_in x (1 + (gm_diode + gm_cross) / gm_in)) = 2.0 nV/rtHz of it. 250 uV at tt needs the
  op-amp part at sqrt(250^2 - 219^2) = 121 uV, 1.84 times less density, or 3.4 times the pair's gm at the same
  loads' share. At ss_hot the resistors alone give about 219 x sqrt(1.1 x 358 / 300) = 251 uV, and the model of
  the ss_hot run reads 252 uV with the op-amps noiseless, so the stretch row cannot be met there by the op-amp
  at all.
- **The gain split.** An earlier note put stage 2 at about 20 dB and stage 1 at about 10 dB. The operating point
  gives 14 and 16.4 dB, so stage 1 is not the weaker stage, and each stage is held by a conductance that its own
  bias point fixes: the network at stage 2, and at ss_hot the pair's gds at 0.21 V of V_DS.

### Attempts

- **Input common mode set above the output's.** By hand the tail and the swing need the inputs 0.15 V above
  the outputs at ss_hot, and the network can hold such a step only with a DC current into each input. We lowered
  vcm by 74 mV at ss_hot (the replica's headroom rppd at 10 um) and fed each op-amp input from vdd through a
  2.2 kohm rppd, which lifts an op-amp B input by about 70 mV. In opamp_loaded the swing rose to 146 mV at ss_hot
  and 260 mV at ss_cold and the tail margin to 97 and 126 mV, but the pair kept 9 mV at ss_hot. In the filter the
  noise rose from 308 to 340 uV at tt and from 354 to 396 uV at ss_hot, 1% from the 400 uV limit, and f-3dB at
  ss_hot fell to 227.6 MHz. The lift resistors' noise current reaches the inputs as a resistor of about 3.5 times
  the node's own network, as the hand estimate gave, and op-amp A's inputs (about 220 ohm to the network against
  610 ohm for op-amp B) get a third of the lift from one cell. It trades the noise row's margin and was not kept.
  Seen in opamp_loaded at the four corners and response at tt and ss_hot, schematic.
- **Loads and output PMOS at half the current density.** V_SG of the diode sets both the pair's V_DS and the
  output PMOS's V_DSAT, so we doubled the width of the diode, the cross pair and the output PMOS at the same
  currents (a and the mirror ratio unchanged). By hand V_SG falls by about 0.3 of its 0.19 V overdrive. In
  opamp_loaded the pair margin at ss_hot rose from 33 to 96 mV, the swing from 102 to 138 mV (ss_cold 229 mV),
  the DC gain from 27.5 to 29.5 dB and the spread fell to 1.27, but the loaded gain-bandwidth fell to 2.02 GHz at
  ss_hot and 1.94 GHz at ss_cold, since stage 1's node now carries twice the output PMOS's gate. In the filter
  f-3dB read 271.6 MHz at tt and 279.5 MHz at ss_hot, where the tester ran out of codes at code 0. It breaks the
  f-3dB row and was not kept. Seen in opamp_loaded at the four corners and response at tt and ss_hot, schematic.
- **Stage 1 at 1.72 times the current, for noise.** The op-amp part of the noise falls as the square root of
  the pair's gm, which follows its current at this density, and 8.6 mA of the supply row are free. We took the
  tail from 29 to 50 bias units and the pair, the diode loads and the cross pair all about 1.7 times wider (68, 34
  and 29 fingers, a = 29/34), so every density, V_GS and V_DS of stage 1 stays where it was, and the Miller
  capacitor 1.72 times larger (13.1 um square) for the same gm over C. By hand 223 uV / sqrt(1.72) = 170 uV from
  the op-amps, 277 uV in all at tt, for 6 x 1.0 mA more. It read 277.3 uV at tt and 319.1 uV at ss_hot. It is
  kept, drawn in biquad 1 (figures below).

  The drawn biquad 1 holds it: the tail is 50 fingers wide, each pair piece 17 fingers, and a second row of
  loads beside the CMFB's folded loads carries 12 cross-pair and 14 diode fingers. DRC and LVS are clean
  (`signoff run signoff/biquad1.toml --only drc,lvs`). Every binding row holds at every corner with biquad 1
  extracted (`signoff sim signoff/lpf.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, offset with its
  10 samples at tt):

  | figure | tt | ss_hot | ss_cold | ff_cold |
  |---|---|---|---|---|
  | f-3dB after trim (MHz) | 252.8 | 231.7 | 252.6 | 260.3 |
  | rejection at 499.2 MHz (dB) | 32.9 | 36.8 | 34.4 | 31.3 |
  | ripple (dB) | 0.53 | 1.09 | 0.27 | 0.40 |
  | noise (uVrms) | 277.3 | 319.1 | 243.9 | 241.2 |
  | IM3, 90 and 100 MHz (dBc) | -70.3 | -54.2 | -62.2 | -74.7 |
  | IM3, 230 and 240 MHz (dBc) | -50.6 | -39.1 | -39.2 | -51.9 |
  | function, rejection (dB) | 32.9 | 36.8 | 34.5 | 31.3 |
  | phase margin, differential / common mode (deg) | 56.4 / 78.2 | 61.1 / 92.5 | 56.9 / 82.6 | 56.1 / 72.2 |
  | start-up, common-mode error (mV) | 9.2 | 3.9 | 10.4 | 18.9 |
  | model f-3dB error (%) | 0.53 | 0.26 | 0.47 | 0.65 |
  | lowest in-filter gain-bandwidth (GHz) | 2.79 | 2.23 | 2.36 | 3.09 |

  The supply bench reads 43.7 mA at tt against 37.4 mA, and the untrimmed offset 1.2 to 11.4 mV over the 10
  samples. Against the CI run at 1116dbe (also extracted) the noise fell from 308 to 277 uV at tt and from 353 to
  319 uV at ss_hot, the lowest in-filter gain-bandwidth rose from 2.02 to 2.23 GHz and now meets its 2.2 GHz row,
  and the band-edge IM3 improved from -38.5 to -39.2 dBc at ss_cold. f-3dB at ss_hot fell from 236.3 to
  231.7 MHz, the ripple there rose from 0.80 to 1.09 dB and the smallest differential margin fell from 58.6 to
  56.1 degrees. In opamp_loaded the loaded gain-bandwidth rose more at ff_cold (3.73 GHz) than at ss_hot
  (2.60 GHz), so the spread grew from 1.36 to 1.43. DC gain, swing and tail margin did not move (27.5 dB, 104 mV
  and 75 mV at ss_hot, 91 mV of tail margin at ss_cold). The noise stretch row is met at ss_cold and ff_cold
  only. The planted Miller fault is now 26.2 um wide against 13.1 um. At ff_cold the model's tester still steps
  on to code 7 where the transistors' stays at code 6, for an f-3dB error of 6.19% (model bench at ff_cold on a
  patched copy). The cross-pair fault is now 290 fingers against 34 in the diode, the same ratio as before, and
  its start-up run at tt latches at 1044 mV of differential output (startup bench at tt on a patched copy).

### Current split

Per op-amp at tt and 1.2 V, from the .op of the opamp_loaded deck described above (schematic, commit 8440073
before and this change after). The bias block in that deck is its own, one for one op-amp.

| branch | before | now |
|---|---|---|
| stage 1 tail | 1.375 mA | 2.369 mA |
| stage 2, both output PMOS | 4.624 mA | 4.674 mA |
| CMFB, error amplifier tail and control branch | 0.176 mA | 0.177 mA |
| op-amp total | 6.175 mA | 7.220 mA |
| bias block in the deck | 0.177 mA | 0.177 mA |
| vbn | 0.351 V | 0.351 V |
| vcm | 0.669 V | 0.669 V |
| whole filter, supply bench | 37.4 mA | 43.7 mA |
## Model with the three biquads extracted

- **Gain fit off by 1.0% at ss_cold.** With stage 1 at 1.72 times its current and the three biquads extracted,
  the model bench at ss_cold stopped on op-amp A3's in-situ gain at code 7, which three zeros and four poles fit
  within 1.02% against the model's 1% bound. Four zeros and five poles fit every gain of that run within 0.34%
  (0.002% for A3 at code 7), so the fit now has that order and the bound stays. Seen in the model bench at ss_cold
  (in-situ tables refitted in Python at both orders).
- **Start-up fault no longer latches the filter.** In the CI run at 862570d the cross-pair fault left the start-up
  row at its healthy figures (9.16 mV of common-mode error and 0.0003 mV of differential output at tt), and the
  faults check failed. The fault widens the cross pair in the op-amp's schematic, and with the three biquads
  drawn every op-amp of the filter is simulated from its layout. With biquads 2 and 3 on their schematics it had
  latched at 1044 mV. The design is not changed for the fault's sake, so the case stays in the fault list and
  in signoff/pending as a miss, with the Miller fault.

## Merged extracted views

Magic writes each finger as its own device, so an extracted biquad held 2188 MOS instances against about 150
multi-finger devices in its schematic, and the whole sign-off took 65 to 69 minutes. `make views` now merges
Magic's netlist (scripts/merge_fingers.py) and every filter bench simulates the merged view. The fingers that
share drain, gate, source, bulk, model, L and finger width become one device with w, as, ad, ps and pd summed
and ng the count, drain and source are taken from the schematic's instance, pre_layout=0 stays on every MOS and
every capacitor is kept. Each biquad then holds 121 MOS devices.

- **Parallel instances merge too.** The bank's switches of one bit (xs1a and xs1b, xs2a to xs2d) share all four
  nets, so their fingers become one device, named after the first instance. The kit draws w and l mismatch once
  an instance, so those switches, and the fingers of every merged device, now move together in the mismatch
  runs, as a multi-finger device of the schematic does.
- **No extraction before the merged view exists.** `signoff extract` refused signoff/biquad1.toml with its new
  `extracted` key, since the merged file it names is made from that extraction. layout/views.toml names the
  three layouts without it, and make views extracts through that file. Seen in the first make views.
- **A layout fault's build failed.** Under drop_via the layout no longer matches its schematic, so `signoff
  extract` writes nothing and make views failed, which signoff counts as no catch. The make rule now deletes the
  old views before it extracts, and each biquad's layout fault builds the layout and then the views where they
  still extract. No healthy view is left behind, and LVS catches the fault (signoff run of biquad1 to biquad3).
- **f-3dB 4% lower on the merged view.** The response bench at the four corners on the merged views, with the
  predistortion and target of the per-finger view, read f-3dB of 225.15 (tt), 227.43 (ss_hot), 247.13 (ss_cold)
  and 237.70 MHz (ff_cold), with 1.54 dB of ripple at tt. The kit's lv model divides its gate fringe by ng, so
  the per-finger view carried much more gate-drain capacitance, and the merged op-amps are faster (lowest in-situ
  gain-bandwidth 2.33 against 2.21 GHz at ss_hot). The Q predistortion set against the slower op-amps now
  over-corrects: the model's fit of BQ1 at ss_hot read Q = 1.691 against 1.932. BQ1's R2 had been set by hand
  and scripts/predistort.py left BQ1 alone. The script now also sets BQ1's R2 for its Q, leaving BQ1's f0 to the
  tester. On the model bench's ss_hot parameters of the merged view, with the stagger kept at 0.98 and 1.14, it
  gave BQ1's R2 6.78 um (from 6.07), BQ2's R1 to R4 4.96, 3.24, 2.84 and 8.52 um (from 5.03, 3.25, 2.88, 8.63)
  and BQ3's 4.30, 1.97, 4.30 and 4.30 um (from 4.46, 2.05, 4.46, 4.46). The response bench then read f-3dB of
  242.49, 244.10, 262.02 and 255.43 MHz at codes 4, 1, 1 and 7, ripple from 0.31 to 0.92 dB, rejection 36.26 dB
  at tt and 33.74 dB at worst (ff_cold), and noise 304.4 uVrms at ss_hot (`signoff sim signoff/lpf.toml response
  --corner tt,ss_hot,ss_cold,ff_cold --samples 0` with the sources of c200213).
- **Model 4.6 to 4.75% off after the new lengths.** The model keeps its own copy of the resistor lengths, which
  still held the old ones, so its f-3dB stayed near 231 MHz at tt while the transistors' rose to 242 MHz. With the
  table brought up to date the model bench reads 2.22% (tt), 1.64% (ss_hot), 1.73% (ss_cold) and 1.90%
  (ff_cold) (`signoff sim signoff/lpf.toml model --samples 0` at the four corners, sources of c200213; the
  transistors' figures are those of the extracted merged views, the model's are the model's). The model_r2_r3_swap patch was made again on the new table with the same slip.
- **Gain fit unstable at ss_cold.** On the merged views the four-zero, five-pole fit of op-amp B3's in-situ gain
  at code 7 put a doublet in the right half-plane, and the model bench stopped. Three zeros and four poles fit
  the same table within 0.04%. The fit now tries 4/5, then 3/4, then 5/6, and keeps the first stable fit within
  the 1% bound (tests/cases/insitu holds that table). Seen in the model bench at ss_cold on the sources of
  c200213.
- **Target.** `scripts/trim_target.py` on the four response runs, with the model bench's 300 draws at tt, ss_hot,
  ss_cold and ff_cold, gives 248.5 MHz and accepts 243.5 to 254.1 MHz. The windows are tt code 4 from 237.2 to
  254.2 MHz, ss_hot code 1 from 229.6 to 250.6 MHz, ss_cold code 1 from 246.5 to 269.0 MHz and ff_cold code 7
  from 243.0 to 257.3 MHz (the response runs and model benches above). Every run keeps its code at 248.5 MHz, so the figures above stand. ff_cold is still
  on the last code (0.6% from the target at 253.5 MHz read), which the centring of the trim range takes up.
- **CI time.** With the merged views the whole .ci/run on a clean clone took 18.5 minutes at 8b43e7a and
  15 minutes at 2cce0d8 (894 s, the lpf sign-off 810 s), against 65 to 69 minutes on the per-finger views. The
  stability bench now runs its six decks one after the other, because signoff already runs the corners side by
  side. The start-up bench takes about 20 s a corner and was left as it is. In the first run the planted faults
  took 493 s, most of it the model bench under model_r2_r3_swap, which signoff runs one corner at a time (1.2
  to 2.6 minutes a corner). Its three tester readings took about 30 s each, one operating point for each of the
  four AC points. The tester deck now sweeps each tap once at 20, 260 and 500 MHz (ngspice 45 returns one point
  for a linear sweep of two) and reads the same values to the last digit. Its first form, `mag(v(tbus)[0])`,
  stopped ngspice with 'indexing a scalar', so the magnitude is taken into a vector first. Seen in the response
  bench at tt. In the second run the model bench
  under that fault took 0.7 to 1.7 minutes a corner and the faults 310 s.

## Circuit faults through the drawn op-amps

The op-amp's layout script takes every device size from the schematics of the op-amp and its CMFB
(layout/schematic_sizes.py), so a slip there reaches the drawn biquads, their extraction and the merged views
through make views, and LVS still matches. For today's schematics the three biquads come out identical to the
hand-sized ones (strmxor and a KLayout XOR on every layer). Before it writes anything the script checks each
device's footprint against its neighbours, the wells and the op-amp's frame with a few of the kit's spacings, so
that a size it cannot hold stops it with the device's name. signoff's DRC and LVS of each biquad stay the judge
of what it draws.

- **The two op-amp faults cannot be drawn.** miller_double asks for a 26.2 um Miller MIM, which would reach
  63.8 um from the axis against the op-amp's 52 um frame (the MIM can grow to 14.4 um wide or 19.4 um long).
  cross_pair_decimal asks for 87 fingers of each cross-coupled device a side, which would take the lower load row
  to 106 um against 26.3 um of room. The layout script stops on both with that reason, so their builds fail,
  which is no catch. Both stay in the fault list and in signoff/pending.
- **Two slips that the layout draws.** cmfb_diode_decimal makes the CMFB's control diode ten times too wide
  (w=60.0u, ng=10), so the sinks mirror 2.6 times the control current instead of 26 times. In a patched copy of cf155a4
  (merged extracted views) the start-up bench read a common-mode error of 502 (tt), 314 (ss_hot), 345 (ss_cold) and 707 mV (ff_cold) against
  the 50 mV row. bias_source_double gives the bias line's source four fingers where the reference diode has two.
  The supply bench read 73.1 mA at tt against 46 mA, and the model bench at tt read the model's f-3dB at
  233.5 MHz (247.9 MHz healthy) and the lowest in-situ gain-bandwidth at 4.20 GHz (2.90 GHz), so the slip moves
  the model's figures through the in-situ gains that feed it.

## The two extracted views compared

`make views-record` ran the response, function and stability benches at the four corners on both views at
commit 21afafb, with the stability bench at ff_cold on the per-finger view run again at beb83ac (doc/extracted_views.md holds every figure), and the offset bench ran at tt with its 10 samples
on both. The design on the merged view keeps every binding row on the per-finger view too.

| at tt and ss_hot | merged view | Magic's per-finger view |
|---|---|---|
| f-3dB after trim, tt / ss_hot | 242.49 / 244.10 MHz | 250.00 / 251.51 MHz |
| rejection at 499.2 MHz, tt / ss_hot | 36.26 / 36.39 dB | 36.08 / 36.40 dB |
| ripple, tt / ss_hot | 0.55 / 0.42 dB | 0.74 / 1.01 dB |
| input-referred noise, tt / ss_hot | 266.8 / 304.4 uVrms | 263.3 / 299.6 uVrms |
| trim code, tt / ss_hot | 4 / 1 | 4 / 1 |
| BQ1's f0 read at code 4, tt / ss_hot | 244.98 / 206.76 MHz | 243.50 / 205.95 MHz |
| lowest in-situ gain-bandwidth, tt / ss_hot | 2.898 / 2.298 GHz | 2.715 / 2.176 GHz |
| differential phase margin, tt / ss_hot | 54.37 / 58.91 deg | 57.03 / 61.67 deg |
| common-mode phase margin, tt / ss_hot | 81.57 / 94.26 deg | 75.34 / 89.80 deg |
| output offset, 10 samples at tt | 0.19 to 25.36 mV, sigma 6.92 mV | 0.19 to 13.22 mV, sigma 4.46 mV |
| response bench, tt / ss_hot | 24 / 52 s | 138 / 216 s |
| stability bench, tt / ss_hot | 54 / 134 s | 906 / 940 s |
| offset bench, 10 samples at tt on 4 cores | 24 s | 166 s |

- **f-3dB 3% higher on the per-finger view.** Its op-amps carry ng times the gate fringe, so they are slower,
  and the Q predistortion, now set for the merged op-amps, leaves every biquad's Q a little higher there. The
  worst case is ss_cold, 269.31 MHz against 275 MHz, with 2.07 dB of ripple. The tester's readings differ by
  only 0.4 to 0.6%, so both views trim to the same codes.
- **Offset spread 1.6 times wider on the merged view.** The kit draws w and l mismatch once an instance, so a
  merged device's fingers move together, as in the schematic, while Magic's one-finger devices each draw their
  own and average out. The row is reported and gates nothing.
- **The lowest gain-bandwidth misses 2.2 GHz on the per-finger view at ss_hot** (2.176 GHz), a stretch row that
  the merged view meets with 2.298 GHz.
- Each bench's time is from its folder's first and last files in runs that shared the 8 cores, so it includes
  waits for a core.
- **Per-finger stability past its time-out at ff_cold.** With its six decks run one after the other, the
  stability bench on the per-finger view ran past signoff's 30 minutes at ff_cold, where each operating point
  needs source stepping. Its time-out is now 60 minutes, and that corner, run again alone, took 33 minutes and
  read 56.83 and 69.36 deg. On the merged views the bench takes 1 to 3 minutes a corner.

## The tester's walk on readings and the mixer's common mode

- **The walk stopped a code short.** The tester decided from the 1/C law whether to read the neighbour, and the
  law misses by 2 to 3% a code, because the op-amps' loss depends on the code. On the model's 300 draws (the model,
  its parameters from block runs on the merged views), the old walk at a 245 MHz target left 145 of the ss_hot draws (and 145 of ss_cold's) at code 2,
  where the new walk keeps all 300 at code 1; at 247.0 and 248.5 MHz both walks keep every draw at its corner's
  code (the old walk replayed from lpf/trim.py of 79c096c on the model bench's saved parameters at
  the four corners, sources of c06d736 with the target at 248.5 MHz). lpf/trim.py now takes the 1/C law for its
  first guess only, then reads the neighbour towards the target until two neighbouring codes read on either
  side of it or the bank ends, and keeps the nearer. tests/test_trim.py holds the ss die of the review (235.3 MHz
  at code 2, 251.9 MHz at code 1, target 245 MHz) and the tie of 7.5 and 7.1 MHz either side of the target in
  both orders and from both sides.
- **Target with the new walk.** The target rule replays the tester's walk, so it needs the readings of both
  neighbours of each corner's code; the response bench now reads the ones that the walk did not. Each code's
  window now comes from those readings where they exist, and from the 1/C law only beyond the bank's ends.
  `scripts/trim_target.py` on the response runs and the model bench's 300 draws at the four corners (`signoff sim
  signoff/lpf.toml response` and `model` with `--samples 0`, sources of c06d736 with the target still at
  248.5 MHz; transistors with the three biquads extracted as merged views, and the model's draws from its block
  runs) gives 247.0 MHz and accepts 241.7 to 255.6 MHz. The tie nearest a target is the ss die's, at
  243.6 MHz between code 1 (252.18 MHz read) and code 2 (234.95 MHz); the +-1.3% margin about the target must
  stay above it, which 246.5 MHz does not. At 247.0 MHz every corner run keeps its code, and every one of the 300
  draws at each corner keeps it too: tt code 4, ss_hot and ss_cold code 1, ff_cold code 7. The codes did not
  change from 248.5 MHz, so neither did any figure. The windows are tt 236.5 to 251.3 MHz, ss_hot 230.0 to
  247.5 MHz, ss_cold 246.9 to 265.7 MHz and ff_cold 242.9 to 255.8 MHz.
- **The mixer's common mode at its limits.** The fixture's source common mode now takes an offset. im3 and
  im3_edge run at vcm + 50 mV, start-up and function at vcm - 50 mV, and the tester still trims at vcm. Every
  binding row still holds at every corner (signoff run --release at c06d736, merged extracted views): function 33.91 to 36.50 dB, IM3
  -54.5 dBc at worst (ss_hot), start-up common-mode error 18.9 mV at worst (ff_cold). The band-edge IM3 moved
  from -39.45 to -39.36 dBc at ss_hot and from -40.20 to -40.25 dBc at ss_cold.
- **A1's margins at the mixer's limits.** The headroom bench reads op-amp A1's operating point with the mixer's
  common mode at vcm - 50 mV, vcm and vcm + 50 mV (merged view of biquad 1, code 4). A1's inputs move by -0.54
  and +0.29 of the offset at ss_cold, -0.46 and +0.37 at ss_hot. At ss_cold the operating point converges only
  by ngspice's transient operating point, and signoff notes it; the three offsets read a smooth trend.
- **Headroom test off by 10 mV.** The deck's first known-answer test expected the pair's margin from a lone
  device with its source at ground, and read 10 mV less than the deck. The pair's source sits on the tail, so
  its threshold rises with the body effect; the test's own device now has the same source voltage, and both
  agree within 0.05 mV (tests/test_headroom_deck.py, kit models at tt).

| A1 at rest, V_DS - V_DSAT | vcm - 50 mV | vcm | vcm + 50 mV |
|---|---|---|---|
| pair, lower side, ss_hot | 53.0 mV | 34.2 mV | 15.6 mV |
| pair, lower side, ss_cold | 164.2 mV | 145.4 mV | 126.5 mV |
| tail, ss_hot | 57.3 mV | 73.6 mV | 89.7 mV |
| tail, ss_cold | 68.9 mV | 85.8 mV | 102.6 mV |

  The pair keeps 15.6 mV at ss_hot with the source 50 mV high, as the review worked out by hand, and the tail
  loses 16 to 17 mV with the source 50 mV low (headroom bench, signoff run --release at c06d736, merged extracted
  view of biquad 1).
- **The f-3dB window at 85 C and 1.08 V.** A tt crossing at 85 C and 1.08 V with typical passives now runs in
  `make crossings`. It trims to code 4 and reads 234.0 MHz; the dies of its code span 228.2 to 242.5 MHz. The
  lowest window of the five crossings is ss transistors with bcs passives at 85 C, 227.6 to 239.5 MHz at code 7
  (doc/crossings.md, make crossings at c06d736, merged extracted views). The review's hand figure for the tt die was about 223 MHz.
- **CI with the walk and the common-mode offsets.** The clean-clone .ci/run at 1eb805a took 883 s (lpf 802 s,
  spec rows 470 s, faults 332 s) and read every figure of the release run at c06d736 to the last digit. The
  response bench's extra readings of the neighbours cost one or two tester decks a corner.

## Gain step

BQ1's input resistor is now four branches from each pin, one for each step of gain[1:0] (0, -4, -8 and -12 dB).
Each branch is a rppd from the pin to an inner node, a series transmission gate from the inner node to BQ1's
virtual ground, and a shunt transmission gate that joins the branch's two inner nodes while the branch is off.
lpf_ctrl decodes gain[1:0] one-hot with complements beside tsel, and every gate has its wells at the rails. The
figures of the kept design below come from the clean-clone .ci/run at 24b6707 (merged extracted views); those of
the attempts on the way from single bench runs (`signoff sim ... --corner C`), with biquad 1 on its schematic
until its layout followed, as each item says.

- **The branches as the plan gave them.** The plan sized branch k as R x 10^(k/5) less the mixer's 200 ohm and
  the gate, as if only the on branch loaded the pin. With the shunts every off branch still hangs on the pin,
  so the pin sees all four branches in every step and the source reaches BQ1 through a fixed divider. By hand,
  410, 767, 1332 and 2228 ohm would have given steps of 5.4, 9.1 and 13.9 dB and -2.5 dB at 0 dB. We made the
  branch totals (resistor and gate) exact on-chip ratios of 10^(k/5) instead. The step then depends on those
  ratios alone, and the mixer's 200 ohm cancels in them. The pins' load of 180 ohm a side in every step takes
  R4 to 825 ohm (R3 to 451 ohm, so that R3 R4 stays 610 ohm squared) for 0 dB from the source.
- **Shunt to vcm.** The plan held an off branch's inner node at vcm. Through the off branches (about 320 ohm a
  side at 0 dB), the mixer's allowed 50 mV of common-mode offset would drive about 0.3 mA into the vcm replica,
  which runs on 75 uA. The shunt joins the branch's two inner nodes instead. For the differential signal this is
  the same ground, and it draws no common-mode current.
- **Shunt too strong.** The first shunts were a fifth of the branch pair, so an off branch loaded the pin through
  52 ohm where an on branch has its 139 ohm gate. The pins' load then grew about 8% from 0 to -12 dB, and the
  step error read -0.32 to -0.46 dB over the corners (gain-step bench, biquad 1 on its schematic). Each shunt is
  now half as wide as its series gate. It reaches the half circuit's ground at twice its conductance, so an off
  branch loads the pin exactly as an on one does, and the step error fell to -0.16 to +0.04 dB.
- **A1's noise gain moved with the step.** A lower step gives op-amp A1 a higher source resistance, 533 ohm at
  0 dB against 1733 ohm at -12 dB at tt. Through A1's finite gain-bandwidth, BQ1's f0 and Q then moved with the
  step. The cascade's f-3dB moved 2.2 to 3.1% (limit 2%), and the passband shape at 200 MHz moved up to 0.84 dB at
  ss_hot (limit 0.3 dB). With A1 ideal, the model keeps every step's f-3dB within 0.01%. Three dummies now join
  the virtual grounds, dummy k at step k only, each a rppd a side and a transmission gate in the middle at the
  virtual grounds' common mode. They make up the missing conductance, so A1 sees 533 ohm in every step, and the
  f-3dB now moves at most 0.43%.
- **PMOS gates at ff_cold.** With PMOS-only gates the on-resistance of the 0 dB gate was 107 ohm at ss_hot, 139
  at tt, 175 at ss_cold and 273 at ff_cold, where vcm is 0.58 V under wells at 1.32 V. Biquad 1's passband gain
  from the source read -2.9 dB at ff_cold against the biquad 1 row's -1 dB. Each gate now has an NMOS partner of
  about a third of the PMOS's width, which carries the gate at ff_cold and does nothing at the slow corners.
- **The mixer's 200 ohm in the passband gain.** The mixer's 200 ohm takes half of the 0 dB step's 825 ohm and
  does not track the rppd, so BQ1's passband gain now moves 1 dB over the corners where it moved 0.3 dB before.
  R4 centres it at -0.5 dB at tt: biquad 1 alone reads -0.53 dB at tt, +0.27 dB at ss_hot and -0.67 dB at
  ff_cold (signoff run signoff/biquad1.toml, merged extracted view).
- **Virtual-ground capacitance.** With the transmission gates and the dummies the gain step added 308 fF at a
  virtual ground of the extracted biquad at tt, against 300 fF. The series gates are now 15% narrower and the
  dummy gates a little over half of each dummy, and the vgcap bench reads 242 to 253 fF over the corners on the
  extracted biquad. Its
  figure counts the gain step's devices, the capacitors from a virtual ground to the gain step's nets, the pins,
  the gain lines and the rails, and the virtual ground's whole wiring to the substrate, so it stands above the
  gain step's own share.
- **Step error at the cold corners.** With the gates' fingers rounded (the PMOS of the -12 dB branch at 4.3
  times the 0 dB one's on-resistance where 3.98 was wanted, the NMOS up to 20% off its ratio), the PMOS and NMOS
  shares of each branch differed. The steps then moved with the corner, -0.24 dB at ss_cold, where the NMOS is
  off, and +0.23 dB at ff_cold, where it carries the gate. With fingers of 48, 30, 19 and 12 (PMOS) and 32, 20,
  13 and 8 (NMOS) every ratio is within 2%, and the step error reads -0.09 to +0.15 dB.
- **The layout of smaller gates.** Redrawn to smaller sizes, the gain step first shorted the dummies' inner nodes
  to a branch's inner node in LVS, and then broke the Metal3 spacing where a row's ikn jog met a dummy column.
  Each row's ikn jog now sits at a fixed place between the last branch column and the first dummy column, and the
  script stops when a row leaves it no room. Changing the parity of some finger counts at the same time shorted
  nets too; the sizes kept keep the parities the script was first drawn with.
- **Gain pins under a transient operating point.** At ss_cold every operating point falls back to ngspice's
  transient one, which takes each source's value at time zero. The gain bits' sources carried the step change's
  PWL, so an altered dc level did not reach the circuit there, and the end codes' sweeps read every step at 0 dB
  (step errors of exactly 4, 8 and 12 dB). The step change now rides on a source of its own in series with each
  bit's dc source.
- **Noise.** The divider at the pins costs noise: every noise current at BQ1's virtual ground counts with R4,
  which went from 610 to 825 ohm. At 0 dB the input-referred noise went from 266.8 to 319.7 uVrms at tt and from
  304.4 to 343.2 uVrms at ss_hot, within the 400 uVrms row.
- **Predistortion and target with the gain step.** `scripts/predistort.py --stagger 0.98 1.14` on the model
  bench's ss_hot parameters (biquad 1 on its schematic with the gain step) asked for BQ1's R2 at 0.975, since
  the gain step's capacitance at the virtual grounds raised BQ1's Q to 1.996, and for BQ2's and BQ3's resistors
  at 1.009 and 1.007; all three were applied. `scripts/trim_target.py` on the response runs and the model's 300
  draws at the four corners of `signoff run signoff/lpf.toml --only spec` at 0d70a11 (merged extracted views)
  accepts 245.3 to 257.3 MHz and gives 245.5 MHz, where every corner keeps its code (tt 4, ss_hot and ss_cold 1,
  ff_cold 7) and so does every draw. tests/cases/trim_target_gainstep holds those runs' readings.
- **CI time.** With the gain step's benches the spec rows of that run took 1003 s on 8 cores. The stability
  bench, whose every operating point needs source stepping (and at ss_cold the transient operating point), took
  309 to 628 s a corner. One deck a code in place of one a code and biquad was tried and took longer at tt (165 s
  a code against about 40 s a biquad), so the decks stay as they were. The step-change transient was shortened
  to 170 ns at 80 ps, and the noise of each step runs on a bench of its own, so that the planted gain-step fault
  reruns the step sweeps alone. Two clean-clone runs with the same benches then took 1587 s (24b6707) and
  1908 s (071165f), the planted faults 607 and 926 s: the gain step's fault and the model's fault rerun their
  benches at every corner, and every operating point at ss_cold takes the transient fallback. A sweep of 40
  points a decade instead of 100 saved nothing at ss_cold (4.1 minutes alone), since the operating points take
  the time. The end codes 0 and 7 now run on a bench of their own (gainstep_codes), which needs no trim, and the
  gain step's fault reruns that one.
- **Crossings with the gain step.** `make crossings` with the gain step (doc/crossings.md) meets every row of the
  benches it runs at the five crossings, the gain-step rows among them (step error -0.02 to +0.08 dB, f-3dB of
  the steps within 0.47%). The crossings' own dies read f-3dB from 228.5 MHz (tt at 85 C and 1.08 V) to
  260.1 MHz. Their code windows reach lower than before the gain step: 220.9 MHz for ss transistors with bcs
  passives and 223.1 MHz for tt, both at 85 C and 1.08 V, where the lowest was 227.6 MHz at c06d736. The
  target moved from 247.0 to 245.5 MHz, and every window with it. With the crossings' runs among its inputs the
  target rule needs at least 250.0 MHz for those windows, but above 249 MHz the tt die at code 4 (243.3 MHz read,
  its tie with code 3 at 252.2 MHz) no longer holds its code over +-1.3%, so no target holds. Both ends need the
  trim range centred with a wider bank, which is not built (signoff/pending, trim_range_centring).


## Trim range centred

The plan's fix for the f-3dB window (design review, case 19) centres the trim range so that the dies of ss
transistors with wcs passives and of ff with bcs passives each keep half a step inside the end codes. The figures
below come from single response and model runs at the four corners (`signoff sim signoff/lpf.toml response
model --corner tt,ss_hot,ss_cold,ff_cold --samples 0`) on the merged extracted views at 4b72eff and on the
bank's sizes of each attempt, as each item says.

- **ff past the last code.** With 673 fF at code 0 and 61 fF a code, ss_hot and ss_cold trimmed to code 1
  (250.09 MHz read) and ff_cold to code 7, 2.3% above the 245.5 MHz target: by the readings of the neighbours
  the dies lay at codes 1.22 and 7.40. The earlier hand calculation counted the codes as equal steps of C and
  asked for a bank range of 7.2 steps. f0 goes as 1/C and the codes are equal steps of C, so a level alone
  (every C of the bank 5.6% larger) moves the dies to 0.57 and 6.43 of the same steps.
- **Level alone, target kept.** Both MIMs 5.6% larger (708 fF at code 0, 65.2 fF a code) put ss at 0.70 and ff
  at 6.41, but ss now read 239.22 MHz at code 1, 2.6% under the 245.5 MHz target, and ss_hot's f-3dB fell to
  224.22 MHz, under the 225 MHz limit. f-3dB over BQ1's read f0 falls with f0 at the slow corners (0.953 at
  250 MHz read, 0.937 at 239 MHz at ss_hot), so the target rule's code windows, which take the corner run's
  ratio over the whole window, had put ss_hot's code 1 at 225.2 MHz and up where its dies at the low edge read
  about 220 MHz. On these runs the rule accepts 249.6 to 261.5 MHz, and no target there holds ss's code over
  +-1.3%.
- **Level and range with the target.** A target of 249 MHz and units of 69.2 fF (a level of 687 fF) put ss at
  0.74, tt at 3.05 and ff at 6.08, with ss_hot at 229.84 MHz and tt's rejection at 35.26 dB. The PCell's top
  plate of a 7.52 um unit comes 1.36 um from the next (TM1.b); from 7.44 to 7.79 um it does, and 7.435 um puts the
  unit's centre off the 5 nm grid (TM1.a on its exit). A fixed MIM 20.595 um tall, the first try at the level
  alone, put its own centre and its dummies' edges off the grid (mim_drw_Offgrid); 20.6 um cured it. Each was seen
  in `signoff run signoff/biquadN.toml --only drc,lvs` on the three biquads, and the kept sizes pass it. The kept bank has 7.43 um units (68.3 fF a code) and a
  19.96 um fixed MIM (690 fF at code 0), both at their earlier widths. A 7.8 um unit would keep more room at the
  ends but would take tt to code 3.1 and its rejection to about 35.0 dB by hand.
- **Kept.** At 249.0 MHz ss_hot and ss_cold keep code 1 (243.62 MHz read, 0.73 of a step above code 0), tt code
  3 (250.43 MHz read, at 3.08) and ff_cold code 6 (251.34 MHz read, 0.81 of a step below code 7); f-3dB 246.76,
  229.86, 248.99 and 249.95 MHz, rejection 35.13 dB at tt. `scripts/trim_target.py` on these runs and the model
  bench's 300 draws a corner accepts 248.6 to 259.3 MHz, takes 249.0 MHz, and every draw keeps its corner's code.
  The response bench now prints the die's place in the bank from its code's neighbours (trim_position) and its
  distance to the nearer end code (trim_spare_steps), which the row trim_range_spare holds at half a step or more.
- **Bank's wiring.** The extraction of the drawn bank alone (`signoff extract` on lpf_capbank.py's own cell)
  gives 23.2 fF from out to vss where the schematic held 22 fF, since the bottom-plate sheet is 2.9 um taller;
  the other couplings are within 0.4 fF of the schematic's. Cwout is now 23 fF.
- **Layout from the schematic.** The bank's script held the MIM sizes as its own numbers. It now reads them from
  the bank's subcircuit and refuses units of unequal size. The Makefile did not rebuild the biquads when only the
  bank's schematic changed, which left the old layout in build/; it now does.
- **Crossings with the range centred.** `make crossings` at 4b72eff (doc/crossings.md) meets every row of the
  benches it runs at the five crossings; their own dies read f-3dB from 231.56 MHz (ss transistors with bcs
  passives at 85 C and 1.08 V, code 6, 0.79 of a step inside code 7) to 251.65 MHz. Over the code windows the tt
  crossing at 85 C and 1.08 V now reaches 228.0 MHz (223.1 before), and ss with bcs passives 223.3 MHz (220.9
  before), still below 225 MHz. With the crossings' runs among its inputs the target rule needs at least
  250.9 MHz for that window, and there the ss dies at code 1 no longer keep their code over +-1.3%: the ss and
  ff-with-bcs dies lie 5.5 steps apart in a bank of 7, and raising the target moves ss towards its tie with
  code 0. signoff/pending lists it (crossing_code_window).
- **Fault builds side by side.** In the clean-clone .ci/run at 0adf738 the build of cmfb_diode_decimal failed
  before it drew anything: the kit's PCell library writes each preprocessed PCell source to a fixed name in the
  temporary folder and deletes it after loading, and the fault builds, which signoff runs side by side, deleted
  each other's file (FileNotFoundError for /tmp/bondpad_code_pre.py). A failed build is no catch. The layout
  scripts now register the kit's library through layout/kit_pcells.py, which gives it a temporary folder of its
  own. Three parallel `make -j3 layout` runs then drew all three biquads.
- **In CI.** The clean-clone .ci/run at 14d8415 (1651 s) gives the same codes, positions and figures as the
  single runs above: trim_range_spare 0.73 at ss_hot and ss_cold, 0.81 at ff_cold and 3.08 at tt, every row of
  the specification and of the gain step met at every corner, and the tt rejection at 35.13 dB.
