Design review
=============

The plan was reviewed before any circuit existed, by reading the requirements and the architecture and working
concrete cases through them by hand. A second reading of the plan later added two cases (10 and 11). When the
first cut missed the noise row, 6 dB of gain was trial-run in BQ1 and then in BQ2, and the plan with the gain in
BQ1 was read once more against the requirements (cases 12 to 15). The placement in BQ2 was trial-run after that
reading and was not read again. Cases 16 and 17 come from a reading of the sign-off records once the whole
specification was built. Cases 18 to 21 come from a reading of the drawn cascade and its notes, and cases 24
and 25 from a reading of the plan for the merged extracted views and the tester's new walk. Cases 22, 23 and 26
come from a reading of the plan for the gain step, and cases 27 and 28 from building it. The table
keeps each failing case, how serious it was, what the plan does about it and which test or run now covers it.
Where the covering run still misses, signoff/pending says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reading f0 from the (f0/f)^2 asymptote of BQ1 (Q 1.93) errs by +11% at a 500 MHz reading and by +21% at
       375 MHz, so the trim lands 10 to 20% low.
     - high
     - The tester inverts BQ1's exact magnitude with the design Q from readings at 20 and 500 MHz, so x is 1.6
       or more and a 10% Q error costs under 1% of f0.
     - tests/test_trim.py known answers (f0 of 200, 250, 310 MHz with Q of 1.6 and 2.5); response.f3db_mhz at
       every corner
   * - 2
     - Q is predistorted at ss_hot, so faster op-amps leave every Q low and the cascade's f-3dB falls below BQ1's
       f0 (0.94 at 2.5 GHz, 0.89 at 3.1 GHz). A constant reference would spread the gain-bandwidth 1.8 times.
     - high
     - PTAT reference with the input pairs in moderate inversion; the tester's target is the BQ1 f0 that centres
       the cascade's f-3dB; the Q drift is its own budget term.
     - response.gbw_min_ghz and gbw_max_ghz, and model.gbw_min_ghz and gbw_max_ghz of the fitted op-amps, at every
       corner; response.f3db_mhz and rejection_db at every corner
   * - 3
     - With R_on C at 1/(2 pi 2.5 GHz) the switched units lower BQ1's Q by a code-dependent amount, worst at
       ss_hot where only the PMOS conducts at vcm.
     - high
     - R_on C under 31.8 ps for every branch at ss_hot and 1.08 V; the switch well is tied to its virtual-ground
       side, which cuts R_on by about 40%.
     - capbank.ronc_worst_ps at every corner; stability at codes 0 and 7 at every corner; response, stability
       and capbank at the crossings, ss transistors with bcs passives among them (doc/crossings.md)
   * - 4
     - Noise: the mixer's 200 ohm and the low-Q biquads' resistors would read 428 uV at tt and 459 uV at ss_hot.
     - high
     - BQ1's R1 absorbs the mixer's 200 ohm and the source resistors are noiseless in .noise. The network runs
       near 0.83 of the starting impedance (610 ohm in BQ1, 634 ohm in BQ2 and BQ3), and 4.5 dB of gain in BQ2
       lowers the share of BQ3 (cases 12 and 13).
     - response.noise_uvrms at every corner; a noise-source listing of the typical run (design notes)
   * - 5
     - The trim range is short at the fast end (ff_cold with bcs passives needs 1.27 of nominal C) and the
       procedure both errors and clips out of range.
     - medium
     - Cmid 5% above the C for 250 MHz; clip and flag within one step, error beyond one step.
     - tests/test_trim.py clip and range cases; response.trim_code printed at every corner
   * - 6
     - The f0 step is 9.5% at the low codes and 6.1% at the high ones, not +-3.5%.
     - medium
     - The step is budgeted by code, +-4.3% after centring.
     - tests/test_trim.py step sizes; response.f3db_mhz at ss_hot and ss_cold
   * - 7
     - A test-bus follower at vcm - V_GS keeps 0.15 V on its sink, so the 20 MHz reading compresses more than the
       500 MHz one and f0 reads high.
     - medium
     - Taps are AC-coupled into a follower biased near 0.85 V; each BQ1 reading is divided by the input reading
       at the same frequency.
     - testbus.tap_diff_db and tbus_hd3_dbc at every corner
   * - 8
     - The phase-margin rows could never see an extracted BQ1, whose flat netlist has no place to break a loop.
     - medium
     - Every op-amp output and the node it drives are separate biquad ports, joined in lpf_top; the probes sit
       between them in lpf_core.
     - stability.pm_diff_deg and pm_cm_deg at every corner
   * - 9
     - 35 dB of DC gain does not fit op-amp A of BQ2 and BQ3 (about 256 ohm per side) within 6.2 mA.
     - medium
     - DC gain budgeted by position, 30 dB for op-amp A of the low-Q biquads, its spread in the f0 drift.
     - response.dc_gain_min_db and opamp_loaded.dc_gain_db at every corner; model.f3db_error_pct, whose model
       takes each op-amp's finite gain. The block budget is missed (signoff/pending)
   * - 10
     - The common-mode probe at the loop break would miss the CMFB loop if the CMFB sensed the op-amp side of
       the break: only the weak path through the feedback resistors would be measured.
     - high
     - lpf_opamp has separate sense ports (senp, senn), wired in every biquad to the network side of the break,
       so each probe pair breaks the CMFB loop and the signal loops together.
     - stability.pm_cm_deg at every corner
   * - 11
     - The tester reads only at code 4 and predicts the other codes from the bank ratio, but the op-amps' loss
       moves f0 by a code-dependent amount: at slow passives and 2.2 GHz it picks code 1 where code 0 is right.
     - medium
     - After choosing a code the procedure applies it, reads again and moves to a neighbour when that one's f0,
       predicted from the new reading, is nearer the target; no code is read twice.
     - tests/test_trim.py walk case (204 MHz at code 4, target 259 MHz); response.trim_code at every corner
   * - 12
     - With 6 dB in BQ1 its peaking of 1.93 becomes 3.9 from the input, so two 150 mVpp tones at 230 and 240 MHz
       take BQ1's outputs to about +-300 mV per side, past the op-amp's +-200 mV swing (-32 dBc of IM3 in the
       trial at ss_cold).
     - high
     - The gain sits in BQ2 (Q 0.71), whose outputs peak at 3.1 times the input, so BQ2's and BQ3's op-amps need
       +-240 mV at ss_cold and 1.08 V. Where the op-amp cannot hold that, BQ2's gain comes down towards 4 dB while
       the noise row keeps 10% of margin at ss_hot.
     - im3_edge.im3_dbc (230 and 240 MHz) at every corner; opamp_loaded.swing_mv at every corner. The op-amp
       reaches 200 mV at ss_cold and 102 mV at ss_hot, so BQ2 has 4.5 dB
   * - 13
     - Gain by R4 = 2R doubles op-amp B's noise gain at f0 and with it its phase lead, so at 26 dB of DC gain
       BQ2's Q falls about 6%; predistorting for op-amp A's gain-bandwidth alone moves R2 the wrong way (the
       trial's f-3dB fell 4% and its ripple doubled).
     - medium
     - BQ2's Q is predistorted with both the DC gain and the gain-bandwidth of its op-amps, so R2 goes up.
     - response.f3db_mhz and ripple_db at every corner; model.f3db_error_pct at every corner, whose model takes
       each op-amp's fitted in-situ gain
   * - 14
     - A change of the tester's target cannot absorb a shift of Q: on the recorded readings tt keeps code 3 for
       any target from 254 to 270 MHz, and a corner moves only by a whole step of 8 to 9.5%.
     - medium
     - The cascade is re-centred by R3, R4 and the predistortion first, and the target is set last.
     - response.trim_code and f3db_mhz at every corner
   * - 15
     - With the gain in BQ1 its tap would carry three times the input tap's level at 20 MHz, so the test path's
       linearity bench, run at twice the tester's level, would not cover it.
     - medium
     - Gone with the gain in BQ2, whose output reaches the output tap only; that tap now carries twice the
       input's level.
     - testbus.tbus_hd3_dbc at every corner
   * - 16
     - The pending list held the op-amp's budget rows and named the missed stretch rows only inside them, so
       rejection_stretch (32.2 dB at tt) and noise_stretch (353 uV at ss_hot) were printed as missed by the
       sign-off run and stood in no pending row.
     - medium
     - Every stretch row that the run reports missed or not measured has a pending row under its own name,
       with its best figure and its attempts, and a stretch row that is met has none.
     - scripts/stretch_pending.py, run by .ci/run on each configuration's report after its sign-off;
       tests/test_stretch_pending.py
   * - 17
     - The CI time row gave 50 minutes from a run on a loaded machine while an idle clean clone took 24, so the
       row said neither what it measured nor under what load.
     - low
     - .ci/run prints the load average and core count at its start and the wall time of each configuration's
       sign-off with the load average at its end. The row quotes one named run with those figures.
     - the timing lines of the .ci/run log
   * - 18
     - The tester's walk decided from the 1/C law whether to read a neighbour, and the law misses by 2 to 3% a
       code: at a 245 MHz target an ss die read 235.3 MHz at code 2 and stopped, although code 1 reads
       251.9 MHz; at 247.5 MHz, 105 of the model's 300 ss_hot draws stopped at code 2.
     - high
     - lpf/trim.py reads the neighbour towards the target after its first guess and goes on until two
       neighbouring codes read on either side of the target or the bank ends, keeping the nearer. No code is
       read twice.
     - tests/test_trim.py walk case with that ss die's readings (and tests/test_trim_target.py on its recorded
       readings); scripts/trim_target.py counting the codes that the model's 300 draws keep at every corner
   * - 19
     - The f-3dB window: the corners' code windows span a wide range of f-3dB, a tt die at 85 C and 1.08 V was
       never run, and ff_cold already uses code 7.
     - medium
     - A tt crossing at 85 C and 1.08 V; the f-3dB range over each corner's code window, from the neighbours'
       own readings, in the datasheet beside each corner's figure. The trim range is centred: a larger bank unit
       (68.3 fF a code) at a new level (690 fF at code 0), with the tester's target at 249.0 MHz, puts the ss
       dies with wcs passives 0.73 of a step above code 0 and the ff dies with bcs passives 0.81 of a step below
       code 7, each read from its code's neighbours.
     - make crossings on the final design (doc/crossings.md, with the code windows of each crossing);
       scripts/datasheet_table.py's code windows from the sign-off run; response.trim_code and the row
       trim_range_spare (response.trim_spare_steps, half a step or more) at every corner
   * - 20
     - No bench drove the mixer's allowed common mode of vcm +- 50 mV: +50 mV leaves op-amp A1's pair about
       15 mV of V_DS margin at ss_hot (33 at vcm), and -50 mV takes about 18 mV from its tail.
     - medium
     - The fixture's source common mode takes an offset. im3 and im3_edge run at vcm + 50 mV, start-up and
       function at vcm - 50 mV; the tester trims at vcm.
     - im3, im3_edge, function and startup at every corner; the headroom bench, which prints A1's pair and tail
       margins at rest at vcm - 50 mV, vcm and vcm + 50 mV at every corner (and at the crossings)
   * - 21
     - The output PMOS was commented "6.3x diode current"; since stage 1 grew it is 3.7 times the diode's width,
       and the notes gave 6.2 mA an op-amp where the current split says 7.22.
     - low
     - The comment gives the width ratio, and the note says that 6.2 mA was the op-amp's current at the time,
       7.22 mA now.
     - reading spice/lpf_opamp.spice and the design notes (Op-amp, Current split)
   * - 24
     - Merged extracted views. The kit's lv model divides its gate fringe by ng, so the per-finger view carries ng
       times the fringe of the merged device (43 against 0.6 fF gate-drain on an input device, 30 fF beside the
       0.26 pF Miller MIM), and the predistortion, the target and the lowest gain-bandwidth were set on the
       per-finger view. A merge that drops pre_layout=0 adds pre-layout overlap. The kit draws w and l once an
       instance, so merged fingers move together and the offset spread grows. A fault build that remakes a
       layout but not the merged view simulates the healthy netlist.
     - medium
     - scripts/merge_fingers.py merges signoff's own extraction with pre_layout=0 kept and drain and source
       taken from the schematic's instance. make views deletes the old views before it extracts, and every
       fault that remakes a layout builds the views too. The predistortion (with BQ1's R2 now among the
       resistors it sets) and the tester's target were derived again on the merged views.
     - tests/test_merge_fingers.py on a cut of Magic's netlist (flipped fingers, per-node area and perimeter
       sums, total w and ng, pre_layout=0, capacitance per net, fingers that differ, bad netlists); make
       views-record (response, function and stability on both views at the four corners, in
       doc/extracted_views.md); the offset bench on both views at tt; the cmfb_diode_decimal fault, whose
       build remakes the merged views
   * - 25
     - The new walk moves a tie: at 250.0 MHz tt reads about 7.5 MHz from the target at code 4 and 7.1 MHz at
       code 3, so the new walk keeps code 3 while the model keeps code 4; the target rule replayed the old walk
       and its windows used the 1/C law.
     - high
     - The response bench reads both neighbours of its code, and scripts/trim_target.py replays the new walk on
       them, takes each code's window from the neighbours' own readings, and holds every corner and every one of
       the model's draws to its code over +-1.3% of the target. The target moved from 248.5 to 247.0 MHz, the lowest
       on the grid that holds; the nearest tie is the ss die's, at 243.6 MHz.
     - tests/test_trim.py tie cases (neighbours 7.5 and 7.1 MHz either side of the target, in both orders and
       from both sides); response.trim_code and model.f3db_error_pct at every corner; the 10-sample f-3dB row
       at tt
   * - 22
     - Gain step: an off branch gate bridges the pin to the virtual ground through about 0.2 pF, so the off
       branches feed the input forward, and a trim at a step other than 0 dB would read f0 16 to 23% high.
     - high
     - Each branch is a T, with a shunt that holds its inner nodes while it is off; the tester trims at 0 dB
       only and refuses a 20 MHz BQ1-to-input ratio more than half a step from the 0 dB step's.
     - the gain-step bench at every step, codes 0 and 7 and the tester's code, every corner (step error, shape at
       100, 200 and 499.2 MHz, rejection, ripple, f-3dB); tests/test_trim.py step cases in both orders and
       garbled readings
   * - 23
     - Gain step: at -18 dB two 1.2 Vpp tones take the pin above the supply at ss, so off gates with their wells
       on a signal node conduct on every peak, and -18 dB buys no input range over -12 dB at the slow corners.
     - high
     - Steps of 0, -4, -8 and -12 dB; every gate's wells at the rails; each step's largest input in the
       datasheet.
     - im3_step at every corner (IM3 at -12 dB with two 600 mVpp tones, source at vcm + 50 mV, with the largest
       V_SG of an off gate and the largest forward bias of a gate junction)
   * - 26
     - Gain-step error: the branches subtract about 255 ohm that does not track the rppd sheet, so by hand
       ff_cold reads +0.37 dB at -12 dB against +-0.3.
     - medium
     - Every branch stays on the pins, so their load is the same in every step and the mixer's 200 ohm cancels
       in the ratios; each gate is scaled with its branch, so the on-resistance cancels as well.
     - the gain-step bench at every corner (step error -0.09 to +0.15 dB)
   * - 27
     - Gain step, found while it was built: the T's off branches load the pin, so branches of R x 10^(k/5) less
       the mixer's 200 ohm give steps of 5.4, 9.1 and 13.9 dB; an inner node held at vcm would take 0.3 mA of the
       mixer's common-mode offset into the vcm replica; a shunt stronger than its series gate changes the pins'
       load with the step.
     - high
     - Branch totals in exact on-chip ratios with R4 at 825 ohm for 0 dB through the pins' load; the shunt joins
       the branch's two inner nodes, half as wide as the series gate.
     - the gain-step bench's step error at every corner; biquad1_passband_gain at tt, ss_hot and ff_cold
   * - 28
     - Gain step, found while it was built: a lower step raises op-amp A1's source resistance from 533 to 1733
       ohm, so BQ1's f0 and Q move through A1's finite gain-bandwidth and the cascade's f-3dB moves 2.2 to 3.1%.
     - medium
     - Three switched dummies across the virtual grounds hold A1's source resistance in every step.
     - the gain-step bench's f-3dB and shape rows at every corner; tests/test_model.py dummy known answers
   * - 29
     - Two-tone levels named no plane; 150 mVpp at the pins takes 2.1 times that from the mixer (200 ohm into
       175 at tt).
     - medium
     - Documents name the mixer's source voltage.
     - im3, im3_edge, im3_step: tones at the source

The first reading left two questions to the design. The headroom stack at ss_cold and 1.08 V is judged by the
tail and pair margins that opamp_loaded prints at every corner (the tail row stays open, see signoff/pending).
lpf_ctrl has no register, so its flow times it against a virtual clock of 10 ns with 30% of the period
budgeted to the inputs and 30% to the outputs, and the flow bench reports the worst input-to-output slack at the
slow and fast corners with a 5% derate (flow.setup_slack_ns and flow.hold_slack_ns).
