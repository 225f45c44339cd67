# gunsharp-lpf

gunsharp-lpf is the channel low-pass filter of the zero-IF receiver of an IEEE 802.15.4a impulse-UWB ranging
radio, on IHP SG13G2. It is a 6th-order fully differential active-RC filter with a 250 MHz cutoff, built as three
Tow-Thomas biquads whose Q values are staggered (1.93, 0.71 and 0.52 from the input), so that their peaks and
droops add up to a maximally flat passband with a steep edge. This is the staggered-Q technique of "380 MHz
Low-Power Sharp-Rejection Active-RC LPF for IEEE 802.15.4a UWB WPAN" (Phan, Farrell, Lee and Lee), section II.B,
with the op-amp's gain boosted by a cross-coupled PMOS load as in its section II.D. Every capacitor sits in a 3-bit
switched MIM bank, and a production tester picks the trim code through an on-chip test bus.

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
| rejection of 499.2 MHz against 62.4 MHz, whole circuit in transient | 28 dB or more | 29.9 dB (ff_cold) | 31.3 dB | met |
| f-3dB after trim | 225 to 275 MHz | 241.3 (ss_hot) to 271.8 MHz (ff_cold) | 262.4 MHz | met |
| rejection at 499.2 MHz against 10 MHz | 28 dB or more | 29.8 dB (ff_cold) | 31.3 dB | met |
| passband ripple, 10 to 200 MHz | 3 dB or less | 0.83 dB (ss_cold) | 0.17 dB | met |
| input-referred noise, 10 to 250 MHz | 400 uVrms or less | 451 uVrms (ss_hot) | 390 uVrms | missed at ss_hot |
| IM3, 90 and 100 MHz, 150 mVpp each | -40 dBc or less | -62.6 dBc (ss_hot) | -77.2 dBc | met |
| supply current at 1.2 V, test bus off | 46 mA or less | | 37.4 mA | met |
| differential loop phase margin, six op-amps, codes 0 and 7 | 45 deg or more | 58.9 deg (ss_cold) | | met |
| common-mode loop phase margin, six op-amps, codes 0 and 7 | 45 deg or more | 77.0 deg (ff_cold) | | met |
| op-amp output common-mode error after a supply ramp | 50 mV or less | 17.2 mV (ff_cold) | | met |
| untrimmed output offset, 10 mismatch samples at tt | reported | 10.8 mV | | reported |
| trim code chosen by the tester | | 1 (ss_hot, ss_cold), 6 (ff_cold) | 3 | |

Every figure above comes from the whole `signoff run signoff/lpf.toml` that `.ci/run` makes (corners tt, ss_hot,
ss_cold and ff_cold, 10 mismatch samples for the offset), on the schematic: kit transistors, rppd and cap_cmim, estimated wire loads, after the tester's trim at 27 C and
1.2 V. No layout has been drawn yet, so no figure comes from an extracted netlist, and the Python model of the
cascade is not built yet. The rows that are not met, and the parts not yet built, are listed in `signoff/pending`,
which CI prints.

![Trimmed response at the four corners, schematic, from the response bench of the same run](doc/response.png)

## Use

Set up and run the filter's response at the typical corner:

    make response

Run the tests:

    make test

`.ci/run` installs the Python packages, builds, runs the tests and then `signoff run signoff/lpf.toml`, the whole
sign-off at every corner (about 10 minutes on 8 cores).

## Tools

- `signoff`, the project's sign-off command, which this project needs and does not contain. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
  list.
- ngspice 45 with the kit's OSDI models, Yosys with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3.11 with numpy and pytest (`requirements.txt`).

## Contents

| path | what it holds |
|---|---|
| spice/ | one subcircuit a file: lpf_opamp, lpf_cmfb, lpf_bias, lpf_capbank, lpf_tgate, lpf_testbus, lpf_biquad1 to 3, lpf_core, lpf_top |
| rtl/lpf_ctrl.sv | the test-bus decoder, mapped onto the kit's cells by `make ctrl` |
| lpf/ | the tester's trim procedure (trim.py), the measurements (measure.py) and the deck runner (bench.py) |
| benches/ | ngspice decks and the scripts of the command benches, and the shared fixture |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review table and the design notes |
| tests/ | pytest tests of the trim procedure and the measurements, with their inputs in tests/cases |
