# gunsharp-lpf datasheet

## Description

gunsharp-lpf is a 6th-order fully differential active-RC low-pass filter for the channel of an IEEE 802.15.4a
impulse-UWB receiver on IHP SG13G2. Three Tow-Thomas biquads with staggered Q (1.93, 0.71, 0.52) give a maximally
flat passband to 250 MHz and at least 28 dB of rejection at 499.2 MHz, the adjacent channel's centre. A 3-bit code
on the trim pins scales every integrating capacitor together, and a production tester chooses it through the test
bus at 27 C and 1.2 V. The code is then held over supply and temperature.

A gain step ahead of BQ1 sets 0, -4, -8 or -12 dB on the gain pins, so that the receiver's gain control can keep
a strong input inside the op-amps' swing. At the 0 dB step the passband gain from the mixer's source voltage is
about 3 dB: BQ2 carries 4.5 dB (R4/R1 = 1146/682 ohm), which lowers the input-referred noise of BQ3, the noisiest
stage, and BQ1 sits at -0.5 dB at tt. With 6 dB in BQ2, two in-band tones of 150 mVpp would take BQ2's outputs to
about 215 mV per side near 214 MHz at ss_cold, where the op-amps leave saturation 200 mV above vcm; with 4.5 dB
they reach about 192 mV. BQ1 keeps no gain of its own, so its peaking does not reach the op-amps' swing.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | differential signal from the mixer, common mode at vcm +- 50 mV |
| outp, outn | output | differential signal into the ADC's sampling capacitors |
| vcm | output | common-mode reference for the mixer, 1 Mohm or more of load |
| iref | input | 50 uA PTAT bias reference at 27 C, pulled out of the pin |
| trim[2:0] | input | trim code, CMOS levels, trim0 is the LSB |
| tsel[1:0] | input | test-bus select, CMOS levels |
| gain[1:0] | input | gain step, CMOS levels: 0 for 0 dB, 1 for -4 dB, 2 for -8 dB, 3 for -12 dB |
| tbus | output | test-bus pad, 2 pF |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| source | 200 ohm per side with 200 fF at each pin (mixer) |
| load | 100 ohm and 500 fF per side plus 50 fF of wiring (ADC) |

## Characteristics

The table below is signoff's own table (spec/table.md) of the whole `signoff run signoff/lpf.toml` named under
it, with each row's source added. Every circuit row runs after the tester's trim at 27 C and 1.2 V, over the four
corners (tt at 1.2 V and 27 C, ss_hot at 1.08 V and 85 C, ss_cold at 1.08 V and -40 C, ff_cold at 1.32 V and
-40 C, with the corners' passives). The three biquads are extracted from their layouts with capacitance only
and simulated as merged views, in which Magic's one-finger devices are joined back into the schematic's
multi-finger devices. The bias, the test bus and the decoder are simulated on their schematics with estimated
wire loads. The extraction leaves out the banks' well capacitance (about 49 fF on each virtual ground), which
the schematics hold. The noise is estimated from .noise with the mixer's and the ADC's resistors noiseless.
The two-tone rows (IM3 in band, at the band edge and at the -12 dB step) give each tone's level at the mixer's
source voltage, behind its 200 ohm per side, and run with the source's common mode at vcm + 50 mV. Applied at
the pins instead, 150 mVpp per tone fails the in-band row at ss_hot. The transient function and start-up rows
run with the source's common mode at vcm - 50 mV; these two ends of the pins' range take margin from op-amp A1's
input pair and from its tail. The tester trims at vcm. Stretch rows gate nothing. The same benches on Magic's
one-finger netlists read f-3dB about 3% higher and are recorded in doc/extracted_views.md.

<!-- characteristics: written by scripts/datasheet_table.py from a signoff run's spec/table.md -->
| row | limit | worst | corner | range over the runs | source | status |
|---|---|---|---|---|---|---|
| Whole circuit in transient after trim: 499.2 MHz tone below a 62.4 MHz tone | at least 28 dB | 35.28 dB | tt |  | transistors, three biquads extracted | met |
| Whole circuit in transient after trim, every corner | at least 28 dB | 34.39 dB | ff_cold | 34.39 to 38.38 dB | transistors, three biquads extracted | met |
| f-3dB after trim, biquad 1 extracted | at least 225, at most 275 MHz | 229.86 MHz | ss_hot | 229.86 to 249.95 MHz | transistors, three biquads extracted | met |
| Rejection at 499.2 MHz relative to 10 MHz, after trim | at least 28 dB | 34.21 dB | ff_cold | 34.21 to 38.32 dB | transistors, three biquads extracted | met |
| Rejection at 499.2 MHz at typical after trim (stretch) | at least 35 dB | 35.13 dB | tt |  | transistors, three biquads extracted | met (stretch) |
| Passband ripple from 10 to 200 MHz, after trim | at most 3 dB | 0.983 dB | ss_hot | 0.47 to 0.983 dB | transistors, three biquads extracted | met |
| Input-referred noise, 10 to 250 MHz, differential, from .noise | at most 400 uVrms | 344.8 uVrms | ss_hot | 272 to 344.8 uVrms | transistors, three biquads extracted | met |
| Input-referred noise, 10 to 250 MHz (stretch) | at most 250 uVrms | 344.8 uVrms | ss_hot | 272 to 344.8 uVrms | transistors, three biquads extracted | missed (stretch) |
| IM3, tones at 90 and 100 MHz of 150 mVpp differential each, after trim | at most -40 dBc | -53.38 dBc | ss_hot | -76.54 to -53.38 dBc | transistors, three biquads extracted | met |
| Supply current at 1.2 V with the test bus off | at most 46 mA | 43.692 mA | tt |  | transistors, three biquads extracted | met |
| Worst differential loop phase margin of the six op-amps inside their biquads | at least 45 deg | 53.22 deg | tt | 53.22 to 57.67 deg | transistors, three biquads extracted | met |
| Worst common-mode loop phase margin of the six op-amps inside their biquads | at least 45 deg | 76.65 deg | ff_cold | 76.65 to 94.33 deg | transistors, three biquads extracted | met |
| Worst op-amp output common-mode error after a supply ramp | at most 50 mV | 18.871 mV | ff_cold | 7.562 to 18.871 mV | transistors, three biquads extracted | met |
| Largest differential op-amp output after a supply ramp with no signal | at most 50 mV | 0.0010241 mV | ss_cold | 9.2286e-05 to 0.0010241 mV | transistors, three biquads extracted | met |
| Untrimmed output offset over 10 fixed-seed mismatch samples (reported) | no limit | 9.0487 mV | tt sample 1 | 2.5034 to 22.127 mV | transistors, three biquads extracted | measured (stretch) |
| Model f-3dB against the transistors after trim, magnitude | at most 4 % | 1.96 % | tt | 1.41 to 1.96 % | model from block runs, against transistors with the three biquads extracted | met |
| Spread of the cutoff error left after the tester's trim, model over mismatch draws (reported) | no limit | 0.52 % | tt | 0.47 to 0.53 % | model from block runs, against transistors with the three biquads extracted | measured (stretch) |
| Failures of the self-checking logic bench and its reset test | at most 0 | 0 | none |  | RTL and gate netlist in Icarus | met |
| Outputs left unknown by the reset test in Icarus | at most 0 | 0 | none |  | RTL and gate netlist in Icarus | met |
| Worst setup slack of the routed logic, slow and fast, 5% derate | at least 0 ns | 3.205 ns | none |  | routed decoder, OpenROAD | met |
| Worst hold slack of the routed logic, slow and fast, 5% derate | at least 0 ns | 0.2277 ns | none |  | routed decoder, OpenROAD | met |
| Violations left in the routed logic | at most 0 | 0 | none |  | routed decoder, OpenROAD | met |
| Lowest loaded gain-bandwidth of the six op-amps in the filter, \|A\| f at 250 MHz | at least 2.2 GHz | 2.301 GHz | ss_hot | 2.301 to 3.255 GHz | transistors, three biquads extracted | met (stretch) |
| Highest loaded gain-bandwidth of the six op-amps in the filter, for the spread over corners | no limit | 3.637 GHz | tt | 2.895 to 4.099 GHz | transistors, three biquads extracted | measured (stretch) |
| Lowest DC gain of the six op-amps in their biquad loads | at least 30 dB | 26.18 dB | ss_hot | 26.18 to 30.62 dB | transistors, three biquads extracted | missed (stretch) |
| Loaded gain-bandwidth of one op-amp in an integrator with op-amp B's load | at least 2.2 GHz | 2.6049 GHz | ss_hot | 2.6049 to 3.7342 GHz | op-amp schematic | met (stretch) |
| DC gain of one op-amp in an integrator with op-amp B's load | at least 35 dB | 27.49 dB | ss_hot | 27.49 to 32.214 dB | op-amp schematic | missed (stretch) |
| Worst branch R_on C of the trim bank, 1/(2 pi 5 GHz) at most | at most 31.8 ps | 30.042 ps | ss_cold | 23.854 to 30.042 ps | bank schematic | met (stretch) |
| Worst difference between the test path's responses from its taps, at 20 and 500 MHz | at most 0.1 dB | 0.02751 dB | ff_cold | 0.0011083 to 0.02751 dB | test-bus schematic | met (stretch) |
| Third harmonic of the test path at twice the tester's level | at most -40 dBc | -49.151 dBc | ss_cold | -69.327 to -49.151 dBc | test-bus schematic | met (stretch) |
| IM3, tones at 230 and 240 MHz of 150 mVpp differential each, after trim | at most -40 dBc | -41.6 dBc | ss_hot | -55.74 to -41.6 dBc | transistors, three biquads extracted | met (stretch) |
| Output excursion per side about vcm before the first device leaves saturation, integrator with op-amp B's load | at least 240 mV | 103.7 mV | ss_hot | 103.7 to 374.1 mV | op-amp schematic | missed (stretch) |
| Model input-referred noise against the transistors' .noise estimate, magnitude (reported) | no limit | 0.9 % | tt | 0.5 to 1.9 % | model from block runs, against transistors with the three biquads extracted | measured (stretch) |
| Op-amp A1's input pair, V_DS - V_DSAT at rest, lower side, mixer common mode at vcm + 50 mV (reported) | no limit | 228.31 mV | tt | 12.471 to 465.9 mV | transistors, three biquads extracted | measured (stretch) |
| Op-amp A1's tail, V_DS - V_DSAT at rest, mixer common mode at vcm - 50 mV (reported) | no limit | 70.995 mV | tt | 55.593 to 70.995 mV | transistors, three biquads extracted | measured (stretch) |
| Steps from the code at which the die would read the tester's target to the nearer end code of the bank | at least 0.5 steps | 0.73 steps | ss_hot | 0.73 to 3.08 steps | transistors, three biquads extracted | met |
| IM3 at the -12 dB step, tones at 90 and 100 MHz of 600 mVpp differential each, source at vcm + 50 mV, after trim | at most -40 dBc | -46.25 dBc | ss_cold | -68.88 to -46.25 dBc | transistors, three biquads extracted | met |
| Largest V_SG of an off gain-step gate over the -12 dB two-tone transient (reported) | no limit | -439.5 mV | tt | -573.9 to -252.9 mV | transistors, three biquads extracted | measured (stretch) |
| Largest forward bias of a gain-step gate's junction to its well over the -12 dB two-tone transient (reported) | no limit | -439.5 mV | tt | -573.9 to -253 mV | transistors, three biquads extracted | measured (stretch) |
| Capacitance the gain step adds at either virtual ground of biquad 1, worst step, the virtual ground's wiring to the substrate included | at most 300 fF | 252.8 fF | ff_cold | 241.8 to 252.8 fF | gain step cut from the extracted biquad 1 | met |
| Output common mode back within 10 mV of its final value after a 0 to -4 dB step in a 100 MHz tone | at most 50 ns | 0 ns | tt |  | transistors, three biquads extracted | met |
| Tone amplitude back within 1% of its final value after a 0 to -4 dB step in a 100 MHz tone | at most 50 ns | 10 ns | tt |  | transistors, three biquads extracted | met |
| Worst error of the -4, -8 and -12 dB steps at 20 MHz against the 0 dB step, signed, at the tester's code | at least -0.3, at most 0.3 dB | 0.147 dB | ff_cold | -0.093 to 0.147 dB | transistors, three biquads extracted | met |
| Worst change of a step's level at 100 and 200 MHz relative to its own at 20 MHz, against the 0 dB step's, at the tester's code | at least -0.3, at most 0.3 dB | -0.05 dB | ss_hot | -0.05 to -0.023 dB | transistors, three biquads extracted | met |
| Worst error of the -4, -8 and -12 dB steps at 20 MHz against the 0 dB step, signed, at codes 0 and 7 | at least -0.3, at most 0.3 dB | 0.147 dB | ff_cold | -0.093 to 0.147 dB | transistors, three biquads extracted | met |
| Worst change of a step's level at 100 and 200 MHz relative to its own at 20 MHz, against the 0 dB step's, at codes 0 and 7 | at least -0.3, at most 0.3 dB | 0.064 dB | ss_cold | -0.043 to 0.064 dB | transistors, three biquads extracted | met |
| Worst f-3dB of a step against the 0 dB step's at the same code, signed, at codes 0 and 7 | at least -2, at most 2 % | -0.43 % | ff_cold | -0.43 to 0.15 % | transistors, three biquads extracted | met |
| The same change at 499.2 MHz, signed (reported) | no limit | 0.016 dB | tt | -0.056 to 0.105 dB | transistors, three biquads extracted | measured (stretch) |
| Lowest rejection at 499.2 MHz relative to 10 MHz over the four steps, after trim | at least 28 dB | 34.21 dB | ff_cold | 34.21 to 38.3 dB | transistors, three biquads extracted | met |
| Highest passband ripple from 10 to 200 MHz over the four steps, after trim | at most 3 dB | 1.026 dB | ss_hot | 0.493 to 1.026 dB | transistors, three biquads extracted | met |
| Worst f-3dB of a step against the 0 dB step's, signed, at the tester's code | at least -2, at most 2 % | -0.32 % | ff_cold | -0.32 to 0.11 % | transistors, three biquads extracted | met |
| Gain of the 0 dB step at 20 MHz from the source, after trim (reported) | no limit | 2.907 dB | tt | 2.648 to 3.226 dB | transistors, three biquads extracted | measured (stretch) |
| Input-referred noise at the 0 dB step, 10 to 250 MHz, after trim (reported) | no limit | 318.9 uVrms | tt | 272 to 344.8 uVrms | transistors, three biquads extracted | measured (stretch) |
| Input-referred noise at the -4 dB step, 10 to 250 MHz, after trim (reported) | no limit | 507.8 uVrms | tt | 431.1 to 552 uVrms | transistors, three biquads extracted | measured (stretch) |
| Input-referred noise at the -8 dB step, 10 to 250 MHz, after trim (reported) | no limit | 807.2 uVrms | tt | 684.6 to 886.6 uVrms | transistors, three biquads extracted | measured (stretch) |
| Input-referred noise at the -12 dB step, 10 to 250 MHz, after trim (reported) | no limit | 1283 uVrms | tt | 1087.1 to 1415.2 uVrms | transistors, three biquads extracted | measured (stretch) |
| Model step error at 20 MHz less the transistors', worst of the three steps, at the transistors' code (reported) | no limit | -0.032 dB | tt | -0.032 to 0.065 dB | model from block runs, against transistors with the three biquads extracted | measured (stretch) |
| Stage 1's differential load factor over mismatch, worse side: cross pair gm over the diode gm and every gds at its output | at most 1 | 0.7504 | tt sample 1 | 0.69587 to 0.7504 | op-amp schematic | met (stretch) |
| f-3dB after the tester's trim, each of 10 mismatch samples at tt | at least 225, at most 275 MHz | 244.1 MHz | tt sample 7 | 244.1 to 247.89 MHz | transistors, three biquads extracted | met (stretch) |
<!-- end of characteristics -->

The table comes from the whole `signoff run signoff/lpf.toml` of `.ci/run` on a clean clone at commit
14d8415, which ended SIGNOFF OPEN with two planted faults that the layout cannot draw on the pending list. The
specification's rows run at the 0 dB step, and the gain step's rows at all four steps.
The op-amp rows that stay open in signoff/pending (DC gain, gain-bandwidth spread, swing and tail margin) hold
the op-amp to the plan's block budgets, not to the specification. The first three stand in the table as
stretch rows, and the tail margin is printed by the opamp_loaded bench and, for op-amp A1 in the filter at the
mixer's common-mode limits, by the headroom bench. The two plots of the response and the
noise density come from the response bench of the same run, the gain steps from its gain-step bench, and the
family of trim codes from the model records made from its model bench (doc/model_records.md, where every code at every corner and 3000 mismatch
draws are listed).

### Code windows

A die keeps its code at the tester's target while its read f0 lies between the midpoints to its neighbours'
readings. Over that window its f-3dB moves with its read f0, so each corner's dies that keep its code span the
range below, beside the corner's own figure (scripts/datasheet_table.py through scripts/trim_target.py, from the
response bench of the same run at 14d8415, transistors with the three biquads extracted, with the neighbours'
own readings). The window takes the corner die's ratio of f-3dB to read f0 over the whole window. At ss_hot that
ratio falls with f0 (0.953 at 250.1 MHz read, 0.944 at 243.6 MHz and 0.937 at 239.2 MHz in three response runs on
transistors with the three biquads extracted, listed in the design notes, Trim range centred), so the low end of ss_hot's window lies nearer 222.4 MHz than the 225.3 MHz shown. That
end holds the dies that read below the ss_hot die at code 1, slower than ss transistors with wcs passives, which
only mismatch can give (0.5% of f-3dB after trim, one sigma, in the model's draws). The
crossings of the specification's ranges, tt at 85 C and 1.08 V among them, have their own windows in
doc/crossings.md. One of them reaches below the specification's 225 MHz: ss transistors with bcs passives at
85 C and 1.08 V on code 6 (223.3 to 234.8 MHz), whose own die reads 231.56 MHz (signoff/pending,
crossing_code_window). tt at 85 C and 1.08 V spans 228.0 to 244.0 MHz on code 3.

<!-- code windows: written by scripts/datasheet_table.py from the run's response benches -->
| corner | code | BQ1 f0 read | f-3dB | f-3dB over the code's window |
|---|---|---|---|---|
| tt | 3 | 250.43 MHz | 246.76 MHz | 237.1 to 253.8 MHz |
| ss_hot | 1 | 243.62 MHz | 229.86 MHz | 225.3 to 243.8 MHz |
| ss_cold | 1 | 243.62 MHz | 248.99 MHz | 244.1 to 264.1 MHz |
| ff_cold | 6 | 251.34 MHz | 249.95 MHz | 241.2 to 253.8 MHz |
<!-- end of code windows -->

![Trimmed response at the four corners](response.png)

![Input-referred noise density at the four corners](noise.png)

![Response at every trim code at tt, from the model](trim_codes.png)

![Layout of biquad 1, drawn by layout/lpf_biquad1.py](layout_biquad1.png)

![Layout of biquad 2, drawn by layout/lpf_biquad2.py with biquad 1's script](layout_biquad2.png)

![Layout of biquad 3, drawn by layout/lpf_biquad3.py with biquad 1's script](layout_biquad3.png)

## Gain step

BQ1's input resistor is four branches from each pin, one for each step, and gain[1:0] selects one of them through
lpf_ctrl. An off branch stays on the pins through a shunt that joins its two inner nodes, so the pins' load and
the mixer's divider into it are the same in every step, and each step is the on-chip ratio of its branch to the
0 dB one. Three dummies across BQ1's virtual grounds hold op-amp A1's source resistance in every step, so the
steps keep BQ1's f0 and Q. The tester trims at the 0 dB step only: it refuses readings whose 20 MHz BQ1-to-input
ratio lies more than 2 dB from the 0 dB step's (825/399 at tt). The pins may change while the filter runs.

| gain[1:0] | step | largest source voltage, each of two tones | its row |
|---|---|---|---|
| 0 | 0 dB | 150 mVpp | IM3 at 90 and 100 MHz, -40 dBc or less |
| 1 | -4 dB | 238 mVpp | scaled from the 0 dB step, not run |
| 2 | -8 dB | 377 mVpp | scaled from the 0 dB step, not run |
| 3 | -12 dB | 600 mVpp | IM3 at 90 and 100 MHz, -40 dBc or less |

The step stops at -12 dB because the mixer does: two tones of 600 mVpp each peak 0.3 V per side above its common
mode of 0.79 V (ss_hot, vcm + 50 mV), which reaches the 1.08 V supply, so a deeper step would buy no input range
at the slow corners. The largest source voltages of the -4 and -8 dB steps are the 0 dB step's scaled by the
step. The step's own rows are in the characteristics table: the step error at 20 MHz against the 0 dB step,
within +-0.3 dB; the level at 100 and 200 MHz against the 0 dB step's, within 0.3 dB; the rejection and ripple of
every step at the specification's limits; the f-3dB of every step within 2% of the 0 dB step's at the same code,
at the tester's code and at codes 0 and 7; the capacitance that the gain step adds at each virtual ground, 0.3 pF
or less; and a change from 0 to -4 dB in the middle of a 100 MHz tone, after which the output's common mode must
be back within 10 mV and the tone within 1% in 50 ns. The input-referred noise of each step is reported.

![Trimmed response at the four gain steps at tt](gain_steps.png)

## Trim

Each capacitor bank gives 690 fF at code 0 and 68.3 fF a code (929 fF at mid code; bank bench at tt on the
schematic, in the same run at 14d8415), so f0 moves in steps of 9.8% at the low codes and 6.1% at the high ones. The
range is centred: at the tester's target the dies of ss transistors with wcs passives lie 0.73 of a step above
code 0 and those of ff with bcs passives 0.81 of a step below code 7, read from their codes' neighbours by the
response bench of the same run (trim_position and trim_spare_steps; the row trim_range_spare holds half a step or more at every
corner). C1 and C2 scale together, so the procedure predicts f0 at another code as f0 C(k)/C(k'), not with a
square root, with the law C(k) = Cmid (1 + (k - 3.5)/14). The procedure (lpf/trim.py) runs at 27 C and 1.2 V:

1. With the gain at 0 dB and the code at 4 it reads tbus at 20 MHz and 500 MHz, first on the filter input
   (tsel = 1) and then on BQ1 (tsel = 2), and divides each BQ1 reading by the input reading at the same
   frequency.
2. It inverts BQ1's exact magnitude, 1/sqrt((1 - x^2)^2 + (x/Q)^2) with the design Q of 1.932, for f0. Readings
   that fit no such response stop it with an error.
3. It takes the code whose predicted f0 is nearest the target of 249.0 MHz as its first guess. The target is the
   lowest on a 0.5 MHz grid at which every corner's die, replayed on its own readings, and every one of the
   model's mismatch draws keep their codes over +-1.3% of the target (248.6 to 259.3 MHz are accepted,
   scripts/trim_target.py), with f-3dB within its limits over each code's window. BQ1's f0 at the 1.08 V corners
   falls below the tester's reading, and a lower f-3dB at typical gives more rejection at 499.2 MHz.
4. It reads the guessed code, then the neighbour towards the target, and goes on until two neighbouring codes
   read on either side of the target or the bank ends; it keeps the nearer of the two. It never reads a code
   twice. Where the 1/C law would have stopped on the right code this costs one reading more; where it would
   have stopped short (it misses the op-amps' loss by 2 to 3% a code), the walk goes on to the nearer code.
5. A reading that is missing, not a number or not positive, a reading whose 20 MHz BQ1-to-input ratio lies more
   than 2 dB from the 0 dB step's, or a target more than one step beyond either end of the bank, stops the
   procedure with an error. A target within one step beyond an end clips the code to 0 or 7
   and flags it.

In the model (doc/model_records.md), the f0 that the procedure reads at code 4 lies 1.26 to 1.54% above BQ1's
fitted f0 over the process corners, because BQ1 falls faster than a biquad above 400 MHz. The target was
set from the corner runs and takes up the constant part, so 0.28% is left to add to the f-3dB error.

| tsel | test bus |
|---|---|
| 0 | off: follower and its bias off, taps open |
| 1 | filter input (inp) |
| 2 | BQ1 output (positive side) |
| 3 | filter output (outp) |

The tester changes tsel only through 0.
