# gunsharp-lpf

gunsharp-lpf is the channel low-pass filter of the zero-IF receiver of an IEEE 802.15.4a impulse-UWB ranging
radio, on IHP SG13G2. It is a 6th-order fully differential active-RC filter with a 250 MHz cutoff, built as three
Tow-Thomas biquads whose Q values are staggered (1.93, 0.71 and 0.52 from the input), so that their peaks and
droops add up to a maximally flat passband with a steep edge. This is the staggered-Q technique of "380 MHz
Low-Power Sharp-Rejection Active-RC LPF for IEEE 802.15.4a UWB WPAN" (Phan, Farrell, Lee and Lee), section II.B,
with the op-amp's gain boosted by a cross-coupled PMOS load as in its section II.D. Every capacitor sits in a 3-bit
switched MIM bank, and a production tester picks the trim code through an on-chip test bus. BQ2 carries 4.5 dB of
passband gain (R4/R1 = 1.68), which lowers the input-referred noise of BQ3 while BQ2's outputs stay within the
op-amps' swing. A gain step ahead of BQ1 sets 0, -4, -8 or -12 dB on gain[1:0]: BQ1's input resistor is four
switched branches that all stay on the pins, so the steps are on-chip resistor ratios, and switched dummies keep
BQ1's f0 and Q the same in every step.

```
 trim[2:0] ───────────────┬───────────────┬────────────────┐   (every bank)
                          │               │                │
 inp/inn ──(mixer)──► [BQ1 Q=1.93] ─► [BQ2 Q=0.71] ─► [BQ3 Q=0.52] ─► outp/outn ──► ADC
          │tap 1          │tap 2                           │tap 3
          └───────────────┴──► lpf_testbus (mux, AC coupling, follower) ──► tbus pad
 tsel[1:0], gain[1:0] ──► lpf_ctrl (kit cells) ──► tap and follower enables, BQ1's gain branches
 iref (PTAT) ──► lpf_bias ──► tail bias to 6 op-amps, vcm to every CMFB and to the vcm pin
```

## Results

| figure | specification | worst (corner) | typical | status |
|---|---|---|---|---|
| rejection of 499.2 MHz against 62.4 MHz, whole circuit in transient, source at vcm - 50 mV | 28 dB or more | 34.4 dB (ff_cold) | 35.3 dB | met |
| f-3dB after trim | 225 to 275 MHz | 229.9 (ss_hot) to 250.0 MHz (ff_cold) | 246.8 MHz | met |
| rejection at 499.2 MHz against 10 MHz | 28 dB or more | 34.2 dB (ff_cold) | 35.1 dB | met |
| rejection at 499.2 MHz at typical (stretch) | 35 dB or more | | 35.1 dB | met |
| passband ripple, 10 to 200 MHz | 3 dB or less | 0.98 dB (ss_hot) | 0.50 dB | met |
| input-referred noise, 10 to 250 MHz | 400 uVrms or less | 345 uVrms (ss_hot) | 319 uVrms | met |
| input-referred noise (stretch) | 250 uVrms or less | 345 uVrms (ss_hot) | 319 uVrms | missed at every corner |
| IM3, 90 and 100 MHz, 150 mVpp each at the mixer's source voltage, its common mode at vcm + 50 mV | -40 dBc or less | -53.4 dBc (ss_hot) | -70.9 dBc | met |
| supply current at 1.2 V, test bus off | 46 mA or less | | 43.7 mA | met |
| differential loop phase margin, six op-amps, codes 0 and 7 | 45 deg or more | 53.2 deg (tt) | 53.2 deg | met |
| common-mode loop phase margin, six op-amps, codes 0 and 7 | 45 deg or more | 76.7 deg (ff_cold) | 81.7 deg | met |
| op-amp output common-mode error after a supply ramp, source at vcm - 50 mV | 50 mV or less | 18.9 mV (ff_cold) | 9.2 mV | met |
| differential op-amp output after a supply ramp and an input kick | 50 mV or less | 0.0010 mV (ss_cold) | 0.0003 mV | met |
| model f-3dB against the transistors, each after its own trim | 4% or less | 1.96% (tt) | 1.96% | met |
| decoder bench and reset test: failures, unknown outputs | 0 | 0, 0 | | met |
| decoder after the stock flow: setup and hold slack at slow and fast with a 5% derate, route violations | 0 ns or more, 0 | 3.21 ns, 0.23 ns, 0 | | met |
| gain step: error of the -4, -8 and -12 dB steps at 20 MHz against 0 dB, codes 0, 7 and the tester's | +-0.3 dB | +0.15 dB (ff_cold) | +0.05 dB | met |
| gain step: level at 100 and 200 MHz against the 0 dB step's | +-0.3 dB | +0.06 dB (ss_cold) | -0.03 dB | met |
| gain step: rejection and ripple of the four steps after trim | 28 dB or more, 3 dB or less | 34.2 dB (ff_cold), 1.03 dB (ss_hot) | 35.1 dB, 0.53 dB | met |
| gain step: f-3dB of each step against the 0 dB step's, same code | +-2% | -0.43% (ff_cold) | -0.17% | met |
| gain step: IM3 at -12 dB, 90 and 100 MHz, 600 mVpp each at the mixer's source voltage, its common mode at vcm + 50 mV | -40 dBc or less | -46.3 dBc (ss_cold) | -61.1 dBc | met |
| gain step: capacitance added at each virtual ground of BQ1, extracted | 0.3 pF or less | 253 fF (ff_cold) | 242 fF | met |
| gain step: a change from 0 to -4 dB in a 100 MHz tone, output common mode within 10 mV, tone within 1% | 50 ns or less | 0 ns, 10 ns | 0 ns, 10 ns | met |
| gain step: input-referred noise at 0, -4, -8 and -12 dB | reported | 345, 552, 887, 1415 uVrms (ss_hot) | 319, 508, 807, 1283 uVrms | reported |
| untrimmed output offset, 10 mismatch samples at tt | reported | 2.5 to 22.1 mV | | reported |
| f-3dB spread left after trim, model over 300 mismatch draws at each corner | reported | 0.53% (ff_cold) | 0.52% | reported |
| model noise against the transistors' (stretch) | reported | 1.9% (ff_cold) | 0.9% | reported |
| lowest in-filter gain-bandwidth of the six op-amps (stretch) | 2.2 GHz or more | 2.30 GHz (ss_hot) | 2.91 GHz | met |
| IM3, 230 and 240 MHz, 150 mVpp each at the mixer's source voltage, its common mode at vcm + 50 mV (stretch) | -40 dBc or less | -41.6 dBc (ss_hot) | -54.0 dBc | met |
| op-amp output swing per side, block bench (stretch) | 240 mV or more | 104 mV (ss_hot) | 305 mV | missed at ss_hot and ss_cold |
| trim code chosen by the tester (transistors and model alike) | | 1 (ss_hot, ss_cold), 6 (ff_cold) | 3 | |
| trim range: steps from the code at which the die reads the tester's target to the nearer end code | 0.5 or more | 0.73 (ss_hot, ss_cold), 0.81 (ff_cold) | 3.08 | met |
| f-3dB of the dies that keep each corner's code, over the code's window | 225 to 275 MHz | 225.3 (ss_hot) to 264.1 MHz (ss_cold) | 237.1 to 253.8 MHz | reported |
| op-amp A1's pair and tail, V_DS - V_DSAT at rest, source at vcm + 50 and vcm - 50 mV (stretch) | reported | 12.5 mV (pair, ss_hot), 55.6 mV (tail, ss_hot) | 228.3, 71.0 mV | reported |

Every figure above comes from the whole `signoff run signoff/lpf.toml` of `.ci/run` on a clean clone at commit
14d8415 (corners tt, ss_hot, ss_cold and ff_cold, 10 mismatch samples at tt where a row asks for them), after
the tester's trim at 27 C and 1.2 V at the 0 dB step with its target of 249.0 MHz. The specification's rows run at
the 0 dB step, and the gain step's rows at all four steps. The tester reads the neighbouring code towards the
target until two neighbouring codes bracket it, keeps the nearer, and refuses readings that are not at the 0 dB
step. The benches that judge headroom take the harmful end of the mixer's common-mode range, vcm +- 50 mV, as the
rows above say; the tester trims at vcm. The code windows come from the response bench's readings of both
neighbours (scripts/trim_target.py). The three biquads are extracted from their layouts (capacitance only) and
simulated as merged views, Magic's one-finger devices joined back into the schematic's multi-finger devices by
`make views`. The bias, the test bus and the decoder are simulated on their schematics with kit transistors,
rppd, cap_cmim and estimated wire loads. The model rows come from the Python model (lpf/model.py), whose
parameters the model bench takes from block runs at the same corner on the same views, set against the
transistors in the same bench. The decoder's rows come from Icarus (RTL and gate netlist) and from the routed
decoder of the stock OpenROAD flow. The datasheet's characteristics table (doc/datasheet.md) comes from the same
run. The rows that are not met are listed in `signoff/pending`, which CI prints, each with its best figure and
its attempts in doc/design_notes.md, and CI fails when a stretch row that the run reports missed has no pending
row of its own.

In that run `signoff run` ended SIGNOFF PASS for biquad1, biquad2 and biquad3 and SIGNOFF OPEN for lpf. Every
spec row of lpf passed at every corner, and the two faults that are not caught stand in `signoff/pending`. At a
release nothing may stay open, so `signoff run signoff/lpf.toml --release` cannot pass while they do; it was
last run at c06d736, before the gain step, and ended:

    SIGNOFF FAIL lpf (not signed off): 2 passed; failed: faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Eight of the ten planted faults are caught in the same run. In the filter's circuits, the CMFB's control diode
at ten times its width fails the start-up common-mode row at every corner, and the bias line's source at twice
its fingers fails the supply row (it moves the model's f-3dB and gain-bandwidth too). The -12 dB branch's shunt
driven with its series gate's polarity, in the gain step's schematic and in the layout that follows it, fails the
gain-step error row. A slip in the model's copy of BQ3's resistor lengths fails the model's agreement, the BQ1
and output taps decoded from each other's tsel fail the decoder's bench, and each biquad's own layout fault (a
dropped via in biquad 1, vdd shorted to vss in biquad 2, a dropped via at R1 in biquad 3) fails its LVS. The
op-amp's layout takes its sizes from the schematics of the op-amp and its CMFB, so a schematic slip reaches the
drawn filter. The two op-amp slips of the fault list, a Miller MIM at twice its width and a cross-coupled pair
ten times too wide, no longer fit the drawing, so the layout script stops and their builds fail, which is no
catch. Both stay in the fault list as pending misses.

The merged views replaced Magic's one-finger netlists in every bench. `make views-record` ran the response,
function and stability benches on both views at the four corners before the gain step, and
doc/extracted_views.md holds those figures. The crossings of the specification's ranges outside the four
corners (ss at -40 C with typical passives, tt at 85 C and 1.08 V, ff at 85 C and 1.08 V with bcs passives, ss
transistors with bcs passives and ff transistors with wcs passives) are recorded by `make crossings` in
doc/crossings.md (at 4b72eff), on the merged views of the three biquads with the gain step and the trim range
centred. Every row of the benches it runs is met there, the gain-step rows among them, with f-3dB from 231.6 to
251.7 MHz. Over the code window of one crossing, ss transistors with bcs passives at 85 C and 1.08 V, the dies
that keep the crossing's code reach 223.3 MHz, below the specification's 225 MHz; `signoff/pending` lists it
(crossing_code_window). The tt crossing at 85 C and 1.08 V spans 228.0 to 244.0 MHz over its window.

Each biquad on its own passes `signoff run signoff/biquadN.toml` (SIGNOFF PASS in the same CI run): zero DRC
errors, an LVS match, a capacitance-only extraction simulated as its merged view, and its gain rows at tt,
ss_hot and ff_cold, driven by the previous biquad and loaded by its next stage. Biquad 1 runs at its 0 dB step.

| each biquad alone, extracted, trim code 4 | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| biquad 1, gain at 20 MHz from the mixer source into BQ2 | -1 to +0.5 dB | -0.52 dB | +0.27 dB | -0.67 dB |
| biquad 1, gain at 500 MHz | -4 dB or less | -11.9 dB | -15.3 dB | -7.6 dB |
| biquad 2, gain at 20 MHz from BQ1 into BQ3 | +3 to +4.5 dB | +3.89 dB | +3.63 dB | +3.96 dB |
| biquad 2, gain at 500 MHz | -3.5 dB or less | -10.5 dB | -14.1 dB | -7.0 dB |
| biquad 3, gain at 20 MHz from BQ2 into the output load | -1.2 to 0 dB | -0.45 dB | -0.70 dB | -0.36 dB |
| biquad 3, gain at 500 MHz | -8 dB or less | -13.8 dB | -17.0 dB | -10.7 dB |
| area of each | | 56,888 um2 (BQ1, with the gain step), 45,198 um2 (BQ2), 44,964 um2 (BQ3) | | |

![Trimmed response at the four corners, three biquads extracted, from the response bench of the same run](doc/response.png)

![Trimmed response at the four gain steps at tt, from the gain-step bench of the same run](doc/gain_steps.png)

![Layout of biquad 1, drawn by layout/lpf_biquad1.py](doc/layout_biquad1.png)

![Layout of biquad 2, drawn by layout/lpf_biquad2.py with biquad 1's script](doc/layout_biquad2.png)

![Layout of biquad 3, drawn by layout/lpf_biquad3.py with biquad 1's script](doc/layout_biquad3.png)

## Use

Build the control netlist and the layouts of the three biquads, then run the filter's response at the typical
corner:

    make all
    make response

Run the tests:

    make test

`.ci/run` installs the Python packages, builds, runs the tests and then `signoff run` on every configuration in
signoff/ (lpf.toml and biquad1.toml to biquad3.toml), the whole sign-off at every corner, and checks each
report's missed stretch rows against `signoff/pending`. On 8 cores it took 27.5 minutes (1651 s, a load average
of 0.3 at its start) on a clean clone at commit 14d8415, the run that the figures above come from. The three
biquads' sign-offs took 16 to 20 s each. The lpf sign-off took 1568 s: its spec rows 935 s and its planted faults
632 s. The run at e178161, whose circuits and benches are the same, took 28.3 minutes (1700 s) and printed the
same figures. Earlier runs with the gain step took 26.5 minutes at 24b6707, 31.8 minutes at 071165f and 27.1 minutes at
3a607aa (the gain step's fault on a bench of its own with the end codes; other runs shared the machine for part
of it).

Records too long for CI are make targets, and their results are committed in doc/:

| target | what it writes |
|---|---|
| `make model-records` | the model bench at the four corners, then every trim code at every corner, the trim residual over 3000 mismatch draws and the tester's reading offset, into doc/model_records.md |
| `make views-record` | the response, function and stability benches at the four corners on the merged views and on Magic's one-finger netlists, side by side in doc/extracted_views.md |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, with each crossing's code window, into doc/crossings.md |
| `make plots RUN=<spec folder>` | doc/response.png, doc/noise.png, doc/gain_steps.png and doc/trim_codes.png from a whole run and the model records, doc/layout_biquad1.png to doc/layout_biquad3.png from the layouts |
| `make datasheet RUN=<spec folder>` | the characteristics table of doc/datasheet.md from signoff's own table of a whole run, and the code windows from its response bench |

## Tools

- `signoff`, the project's sign-off command, which this project needs and does not contain. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
  list.
- ngspice 45 with the kit's OSDI models, Yosys with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout 0.30 with the kit's PCells for the layout, and Magic and netgen, which signoff runs for LVS and
  extraction.
- Icarus Verilog for the decoder's bench, and OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`
  for its flow.
- Python 3.11 with numpy, pytest and matplotlib (`requirements.txt`).

## Contents

| path | what it holds |
|---|---|
| spice/ | one subcircuit a file: lpf_opamp, lpf_cmfb, lpf_bias, lpf_capbank, lpf_tgate, lpf_gainstep, lpf_testbus, lpf_biquad1 to 3, lpf_core, lpf_top |
| layout/ | the KLayout script of the biquads (lpf_biquad1.py, which places the op-amp of lpf_opamp.py and the bank of lpf_capbank.py), and the scripts of biquads 2 and 3, which call it with their own resistor lengths. The op-amp is drawn to the device sizes of its and its CMFB's schematics, biquad 1's gain step to those of spice/lpf_gainstep.spice and every bank's MIMs to those of spice/lpf_capbank.spice, read by schematic_sizes.py (kit_pcells.py registers the kit's PCells for them), and a size that its layout cannot hold stops the build. views.toml names the drawn biquads for Magic's extraction, which `make views` merges |
| rtl/lpf_ctrl.sv | the test-bus and gain-step decoders, mapped onto the kit's cells by `make ctrl` |
| tb/ | the decoder's self-checking testbench with its reset test |
| flow/ | the decoder's configuration, constraints and timing script for the stock OpenROAD flow |
| lpf/ | the model of the cascade (model.py), the tester's trim procedure (trim.py), the measurements (measure.py) and the deck runner (bench.py) |
| benches/ | ngspice decks and the scripts of the command benches, and the shared fixture |
| signoff/ | the sign-off configurations of the filter (lpf.toml) and of each biquad (biquad1.toml to biquad3.toml), the locked limits and the pending list |
| doc/ | the datasheet, the design review table, the design notes, the records of the crossings, the model and the two extracted views, and the plots |
| scripts/ | the decoder's synthesis and flow scripts, the merge of the extracted fingers, the predistortion and tester-target scripts, the record of the two views, the model records, the plots, the datasheet table and the check of stretch rows against the pending list |
| tests/ | pytest tests of the model, the trim procedure, the measurements, the decks and the decoder's benches, with their inputs in tests/cases and the planted faults in tests/faults |
