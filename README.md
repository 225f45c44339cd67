# gunsharp-lpf

gunsharp-lpf is the channel low-pass filter of the zero-IF receiver of an IEEE 802.15.4a impulse-UWB ranging
radio, on IHP SG13G2. It is a 6th-order fully differential active-RC filter with a 250 MHz cutoff, built as three
Tow-Thomas biquads whose Q values are staggered (1.93, 0.71 and 0.52 from the input), so that their peaks and
droops add up to a maximally flat passband with a steep edge. This is the staggered-Q technique of "380 MHz
Low-Power Sharp-Rejection Active-RC LPF for IEEE 802.15.4a UWB WPAN" (Phan, Farrell, Lee and Lee), section II.B,
with the op-amp's gain boosted by a cross-coupled PMOS load as in its section II.D. Every capacitor sits in a 3-bit
switched MIM bank, and a production tester picks the trim code through an on-chip test bus. BQ2 carries 4.5 dB of
passband gain (R4/R1 = 1.68), which lowers the input-referred noise of BQ3 while BQ2's outputs stay within the
op-amps' swing.

```
 trim[2:0] ───────────────┬───────────────┬────────────────┐   (every bank)
                          │               │                │
 inp/inn ──(mixer)──► [BQ1 Q=1.93] ─► [BQ2 Q=0.71] ─► [BQ3 Q=0.52] ─► outp/outn ──► ADC
          │tap 1          │tap 2                           │tap 3
          └───────────────┴──► lpf_testbus (mux, AC coupling, follower) ──► tbus pad
 tsel[1:0] ──► lpf_ctrl (kit cells) ──► tap and follower enables
 iref (PTAT) ──► lpf_bias ──► tail bias to 6 op-amps, vcm to every CMFB and to the vcm pin
```

## Results

| figure | specification | worst (corner) | typical | status |
|---|---|---|---|---|
| rejection of 499.2 MHz against 62.4 MHz, whole circuit in transient | 28 dB or more | 34.5 dB (ff_cold) | 37.0 dB | met |
| f-3dB after trim | 225 to 275 MHz | 235.1 (tt) to 257.3 MHz (ss_cold) | 235.1 MHz | met |
| rejection at 499.2 MHz against 10 MHz | 28 dB or more | 34.3 dB (ff_cold) | 36.8 dB | met |
| rejection at 499.2 MHz at typical (stretch) | 35 dB or more | | 36.8 dB | met |
| passband ripple, 10 to 200 MHz | 3 dB or less | 1.02 dB (ss_cold) | 0.90 dB | met |
| input-referred noise, 10 to 250 MHz | 400 uVrms or less | 313 uVrms (ss_hot) | 275 uVrms | met |
| input-referred noise (stretch) | 250 uVrms or less | 313 uVrms (ss_hot) | 275 uVrms | missed at tt and ss_hot |
| IM3, 90 and 100 MHz, 150 mVpp each | -40 dBc or less | -53.4 dBc (ss_hot) | -69.2 dBc | met |
| supply current at 1.2 V, test bus off | 46 mA or less | | 43.7 mA | met |
| differential loop phase margin, six op-amps, codes 0 and 7 | 45 deg or more | 56.3 deg (ff_cold) | 56.5 deg | met |
| common-mode loop phase margin, six op-amps, codes 0 and 7 | 45 deg or more | 69.3 deg (ff_cold) | 75.3 deg | met |
| op-amp output common-mode error after a supply ramp | 50 mV or less | 18.9 mV (ff_cold) | 9.2 mV | met |
| differential op-amp output after a supply ramp and an input kick | 50 mV or less | 0.0013 mV (ss_cold) | 0.0003 mV | met |
| model f-3dB against the transistors, each after its own trim | 4% or less | 1.43% (tt) | 1.43% | met |
| decoder bench and reset test: failures, unknown outputs | 0 | 0, 0 | | met |
| decoder after the stock flow: setup and hold slack at slow and fast with a 5% derate, route violations | 0 ns or more, 0 | 3.23 ns, 0.23 ns, 0 | | met |
| untrimmed output offset, 10 mismatch samples at tt | reported | 1.2 to 14.5 mV | | reported |
| f-3dB spread left after trim, model over 300 mismatch draws at each corner | reported | 0.57% (ff_cold) | 0.55% | reported |
| model noise against the transistors' (stretch) | reported | 2.6% (ff_cold) | 2.3% | reported |
| lowest in-filter gain-bandwidth of the six op-amps (stretch) | 2.2 GHz or more | 2.205 GHz (ss_hot) | 2.75 GHz | met |
| IM3, 230 and 240 MHz, 150 mVpp each (stretch) | -40 dBc or less | -38.9 dBc (ss_cold) | -51.4 dBc | missed at ss_hot and ss_cold |
| op-amp output swing per side, block bench (stretch) | 240 mV or more | 104 mV (ss_hot) | 305 mV | missed at ss_hot and ss_cold |
| trim code chosen by the tester (transistors and model alike) | | 1 (ss_hot, ss_cold), 7 (ff_cold) | 4 | |

Every figure above comes from the whole `signoff run signoff/lpf.toml` of `.ci/run` on a clean clone at commit
862570d (corners tt, ss_hot, ss_cold and ff_cold, 10 mismatch samples at tt where a row asks for them), after the
tester's trim at 27 C and 1.2 V. The three biquads are extracted from their layouts (capacitance only), and the
bias, the test bus and the decoder are simulated on their schematics with kit transistors, rppd, cap_cmim and
estimated wire loads. The model rows come from the Python model (lpf/model.py), whose parameters the model bench
takes from block runs at the same corner with the three biquads extracted, set against the transistors in the
same bench. The decoder's rows come from Icarus (RTL and gate netlist) and from the routed decoder of the stock
OpenROAD flow. The datasheet's characteristics table (doc/datasheet.md) is still that of the earlier run at
1116dbe, as it says. The rows that
are not met are listed in `signoff/pending`, which CI prints, each with its best figure and its attempts in
doc/design_notes.md, and CI fails when a stretch row that the run reports missed has no pending row of its own.

In that run `signoff run` ended SIGNOFF PASS for biquad1, biquad2 and biquad3 and SIGNOFF FAIL for lpf. Every
spec row of lpf passed at every corner, and two of its planted faults were not caught (below). One of them, the
start-up fault, had no pending row at that commit. Both now stand in `signoff/pending`, so the same figures give
lpf SIGNOFF OPEN, which no whole run here has shown yet. `signoff run signoff/lpf.toml --release` was not run;
with open faults it cannot pass.

Five of the seven planted faults are caught in the same run: a slip in the model's copy of BQ3's resistor
lengths fails the model's agreement, the BQ1 and output taps decoded from each other's tsel fail the decoder's
bench, and each biquad's own layout fault (a dropped via in biquad 1, vdd shorted to vss in biquad 2, a dropped
via at R1 in biquad 3) fails its LVS. Two faults planted in the op-amp's schematic are no longer caught, because
every op-amp of the filter now comes from a layout: a cross-coupled load pair ten times too wide no longer
latches the filter, and a Miller capacitor at twice its area moves the model by only 0.3 to 0.6%. Both stay in
the fault list as pending misses.

The crossings of the specification's ranges outside the four corners (ss at -40 C with typical passives, ff at
85 C and 1.08 V, ss transistors with bcs passives and ff transistors with wcs passives) were recorded by
`make crossings` in doc/crossings.md at commit f493b4b, with biquad 1 alone extracted, the earlier op-amp and a
target of 258 MHz. They were not run again for this design. The response bench at the crossings with the
staggered predistortion, the earlier op-amp and biquad 1 alone extracted is in doc/design_notes.md (Rejection at
499 MHz), with f-3dB from 235.8 to 263.9 MHz.

Each biquad on its own passes `signoff run signoff/biquadN.toml` (SIGNOFF PASS in the same CI run): zero DRC
errors, an LVS match, a capacitance-only extraction and its gain rows at tt, ss_hot and ff_cold, driven by the
previous biquad and loaded by its next stage.

| each biquad alone, extracted, trim code 4 | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| biquad 1, gain at 20 MHz from the mixer source into BQ2 | -1 to +0.5 dB | -0.16 dB | +0.06 dB | -0.48 dB |
| biquad 1, gain at 500 MHz | -4 dB or less | -10.6 dB | -14.6 dB | -6.4 dB |
| biquad 2, gain at 20 MHz from BQ1 into BQ3 | +3 to +4.5 dB | +3.89 dB | +3.63 dB | +3.96 dB |
| biquad 2, gain at 500 MHz | -3.5 dB or less | -9.8 dB | -13.4 dB | -6.3 dB |
| biquad 3, gain at 20 MHz from BQ2 into the output load | -1.2 to 0 dB | -0.44 dB | -0.68 dB | -0.35 dB |
| biquad 3, gain at 500 MHz | -8 dB or less | -13.3 dB | -16.6 dB | -10.1 dB |
| area of each | | 44,291 um2 (BQ1, BQ3), 44,525 um2 (BQ2) | | |

![Trimmed response at the four corners, three biquads extracted, from the response bench of the same run](doc/response.png)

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
report's missed stretch rows against `signoff/pending`. On 8 cores with nothing else running it took
65 minutes on a clean clone at commit 862570d, over the 30 minutes aimed at (see `signoff/pending`).

Records too long for CI are make targets, and their results are committed in doc/:

| target | what it writes |
|---|---|
| `make model-records` | the model bench at the four corners, then every trim code at every corner, the trim residual over 3000 mismatch draws and the tester's reading offset, into doc/model_records.md |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.md |
| `make plots RUN=<spec folder>` | doc/response.png, doc/noise.png and doc/trim_codes.png from a whole run and the model records, doc/layout_biquad1.png to doc/layout_biquad3.png from the layouts |
| `make datasheet RUN=<spec folder>` | the characteristics table of doc/datasheet.md from signoff's own table of a whole run |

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
| spice/ | one subcircuit a file: lpf_opamp, lpf_cmfb, lpf_bias, lpf_capbank, lpf_tgate, lpf_testbus, lpf_biquad1 to 3, lpf_core, lpf_top |
| layout/ | the KLayout script of the biquads (lpf_biquad1.py, which places the op-amp of lpf_opamp.py and the bank of lpf_capbank.py), and the scripts of biquads 2 and 3, which call it with their own resistor lengths. The op-amp is drawn to the device sizes of its and its CMFB's schematics, read by schematic_sizes.py, and a size that its layout cannot hold stops the build |
| rtl/lpf_ctrl.sv | the test-bus decoder, mapped onto the kit's cells by `make ctrl` |
| tb/ | the decoder's self-checking testbench with its reset test |
| flow/ | the decoder's configuration, constraints and timing script for the stock OpenROAD flow |
| lpf/ | the model of the cascade (model.py), the tester's trim procedure (trim.py), the measurements (measure.py) and the deck runner (bench.py) |
| benches/ | ngspice decks and the scripts of the command benches, and the shared fixture |
| signoff/ | the sign-off configurations of the filter (lpf.toml) and of each biquad (biquad1.toml to biquad3.toml), the locked limits and the pending list |
| doc/ | the datasheet, the design review table, the design notes, the crossings record and the plots |
| scripts/ | the decoder's synthesis and flow scripts, the predistortion and tester-target scripts, the model records, the plots, the datasheet table and the check of stretch rows against the pending list |
| tests/ | pytest tests of the model, the trim procedure, the measurements, the decks and the decoder's benches, with their inputs in tests/cases and the planted faults in tests/faults |
