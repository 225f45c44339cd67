# gunsharp-lpf datasheet

## Description

gunsharp-lpf is a 6th-order fully differential active-RC low-pass filter for the channel of an IEEE 802.15.4a
impulse-UWB receiver on IHP SG13G2. Three Tow-Thomas biquads with staggered Q (1.93, 0.71, 0.52) give a maximally
flat passband to 250 MHz and at least 28 dB of rejection at 499.2 MHz, the adjacent channel's centre. A 3-bit code
on the trim pins scales every integrating capacitor together, and a production tester chooses it through the test
bus at 27 C and 1.2 V. The code is then held over supply and temperature.

The passband gain from the mixer's source voltage is 4.5 dB (1.68), all of it in BQ2 (R4/R1 = 1065/634 ohm). The
gain lowers the input-referred noise of BQ3, the noisiest stage. It is less than the 6 dB that was planned. With
6 dB, two in-band tones of 150 mVpp would take BQ2's outputs to about 215 mV per side near 214 MHz at ss_cold, where
the op-amps leave saturation 200 mV above vcm; with 4.5 dB they reach about 192 mV. BQ1 stays at unity gain, so its peaking does not reach the op-amps' swing and the tester's
readings on the input and BQ1 taps are those of a unity-gain filter. The output tap carries the filter's gain.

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
| tbus | output | test-bus pad, 2 pF |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| source | 200 ohm per side with 200 fF at each pin (mixer) |
| load | 100 ohm and 500 fF per side plus 50 fF of wiring (ADC) |

## Characteristics

| figure | specification | worst (corner) | typical | status |
|---|---|---|---|---|
| passband gain from the mixer's source voltage | | | 4.5 dB | by design (R4/R1 of BQ2) |
| rejection of 499.2 MHz against 62.4 MHz, whole circuit in transient | 28 dB or more | 30.9 dB (ff_cold) | 32.3 dB | met |
| f-3dB after trim | 225 to 275 MHz | 236.3 (ss_hot) to 265.4 MHz (ff_cold) | 257.3 MHz | met |
| rejection at 499.2 MHz against 10 MHz | 28 dB or more | 30.8 dB (ff_cold) | 32.2 dB | met |
| passband ripple, 10 to 200 MHz | 3 dB or less | 0.80 dB (ss_hot) | 0.22 dB | met |
| input-referred noise, 10 to 250 MHz, from .noise | 400 uVrms or less | 353 uVrms (ss_hot) | 308 uVrms | met |
| IM3, 90 and 100 MHz, 150 mVpp each | -40 dBc or less | -54.9 dBc (ss_hot) | -70.6 dBc | met |
| supply current at 1.2 V, test bus off | 46 mA or less | | 37.4 mA | met |
| differential loop phase margin, six op-amps, codes 0 and 7 | 45 deg or more | 58.6 deg (ss_cold) | 59.7 deg | met |
| common-mode loop phase margin, six op-amps, codes 0 and 7 | 45 deg or more | 72.7 deg (ff_cold) | 78.5 deg | met |
| op-amp output common-mode error after a supply ramp | 50 mV or less | 17.2 mV (ff_cold) | 7.1 mV | met |
| differential op-amp output after a supply ramp and an input kick | 50 mV or less | 0.0014 mV (ss_cold) | 0.0003 mV | met |
| untrimmed output offset, 10 mismatch samples at tt | reported | 1.3 to 26.3 mV | | reported |
| IM3, 230 and 240 MHz, 150 mVpp each | -40 dBc or less (own goal) | -38.5 dBc (ss_cold) | -49.7 dBc | missed at ss_hot and ss_cold |
| trim code chosen by the tester | | 1 (ss_hot, ss_cold), 6 (ff_cold) | 3 | |

The figures come from the whole `signoff run signoff/lpf.toml` of `.ci/run` on a clean clone at commit 4fca7a5, over the
four corners (tt at 1.2 V and 27 C, ss_hot at 1.08 V and 85 C, ss_cold at 1.08 V and -40 C, ff_cold at 1.32 V and
-40 C, with the corners' passives), after the tester's trim at 27 C and 1.2 V. Biquad 1 is extracted from its
layout with capacitance only, and BQ2, BQ3, the bias, the test bus and the decoder are simulated on their
schematics with estimated wire loads. The extraction leaves out the banks' well capacitance (about 49 fF on each
virtual ground of biquad 1), which the schematics hold. The noise is estimated from .noise with the mixer's and the
ADC's resistors noiseless. The Python model of the cascade is not built yet, so no figure here comes from it.

## Trim

Each capacitor bank is C(k) = Cmid (1 + (k - 3.5)/14) with Cmid = 890 fF, so f0 moves in steps of 9.5% at the low
codes and 6.1% at the high ones. C1 and C2 scale together, so the procedure predicts f0 at another code as
f0 C(k)/C(k'), not with a square root. The procedure (lpf/trim.py) runs at 27 C and 1.2 V:

1. With the code at 4 it reads tbus at 20 MHz and 500 MHz, first on the filter input (tsel = 1) and then on BQ1
   (tsel = 2), and divides each BQ1 reading by the input reading at the same frequency.
2. It inverts BQ1's exact magnitude, 1/sqrt((1 - x^2)^2 + (x/Q)^2) with the design Q of 1.932, for f0. Readings
   that fit no such response stop it with an error.
3. It takes the code whose predicted f0 is nearest the target of 258 MHz. The target is the BQ1 f0 at 27 C and
   1.2 V that centres the cascade's f-3dB over the four corners, because BQ1's f0 at the 1.08 V corners falls below
   the tester's reading.
4. It applies that code, reads again and moves to the neighbour towards the target while the neighbour's f0,
   predicted from the newest reading, is nearer the target. It never reads a code twice and makes at most three
   such steps, and it keeps the code read nearest the target.
5. A reading that is missing, not a number or not positive, or a target more than one step beyond either end of
   the bank, stops the procedure with an error. A target within one step beyond an end clips the code to 0 or 7
   and flags it.

| tsel | test bus |
|---|---|
| 0 | off: follower and its bias off, taps open |
| 1 | filter input (inp) |
| 2 | BQ1 output (positive side) |
| 3 | filter output (outp) |

The tester changes tsel only through 0.
