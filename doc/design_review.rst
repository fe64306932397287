vsine design review
===================

The plan was reviewed five times by reviewers who had no part in it and read only the
specification and the plan: once before any circuit (R1 to R6), once after the first circuit (the
second review's two cases and R7 to R12), once on the changes for the corners (N1 to N5), once
on the amplitude loop's hold after the release (N6 to N10, design notes, item 57), which was taken
out again, once on the ready test on whether COIL has settled with the hold on it (N11 to
N15, design notes, item 61), and once on the corners, the drawn core and the model (A1 to A5 on
the amplitude loop; its model cases follow with the model's work), and once on the amplitude
loop as A1 to A5 changed it (B1 to B5, design notes, items 65 to 68). C1 and C2 are faults
that later runs of the corners found. Each
finding below gives its failing case, its severity, the fix or the reason for none, and the run that
covers it. Results name their run: ``signoff sim signoff/vsine.toml BENCH --corner C`` or the
sign-off run ``signoff run signoff/vsine.toml`` made by ``.ci/run`` on commit 3a27a6f or 49881ef, whose core is
the extracted layout (marked extracted); block benches are schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Loop excess phase lowers f0; R1 with the capacitance at y4 is the largest term, so code 15
       lands below 2.8 MHz at slow.
     - serious
     - Range centred on the simulated f(IB); loop bench for the excess phase; lower R1.
     - ``loop`` bench and the code_range rows: met: f360 at code 15 3.53 / 2.87 / 4.14 MHz at tt / slow / fast (core_loop, extracted); osc 0.80 to 1.22 MHz at code 0 and 2.85 to 4.10 MHz at code 15 over the corners (extracted).
   * - R2
     - Moderate inversion is an offset: RX/(U_T/2IB) 1.34 at code 15 (tt), 1.62 at slow.
     - serious
     - IC kept low at IB(15); the rest centred out; crossings at the frequency extremes.
     - ``cccii`` bench rx_ratio; doc/crossings.md: open: rx_ratio 1.58 at slow code 15 (cccii, schematic; pending); the range holds at the frequency extremes (doc/crossings.md: 3.05 MHz at f_lowest, 1.21 MHz at f_highest).
   * - R3
     - The AGC cannot retract a maximum-gain preset; the expanding sinh law latches the core.
     - serious
     - Preset near the critical IB4; zn4 limited to 3 IB4; bounded fast attack.
     - ``osc`` start-up at every corner and the ``sequence`` bench: met at the corners: t90 12.7 to 34.7 us (osc, extracted); the integrator at its maximum-IB4 end, both code steps and the coil short recover in 9.3 to 71.3 us; the release with C1 off VCM does not restart at slow (COIL's step read as amplitude, pending; design notes, items 53, 56 and 57).
   * - R4
     - AGC ripple and crossover budgets contradict each other.
     - moderate
     - Full-wave rectifier, ripple pole; IB4 ripple printed.
     - ``agc_stb`` at both codes and every corner; ``osc`` ib4_ripple_pct: open: phase margin 33.1 deg at slow code 15 and 44.8 at slow code 0, 45.1 to 54.0 deg elsewhere (agc_stb, extracted); IB4 ripple 0.90% or less (osc).
   * - R5
     - A shorted coil leaves the buffer near 1 degree of margin, then the AGC winds up.
     - serious
     - 10 ohm isolation resistor, feedback inside it.
     - ``buf_stb`` pm_deg, pm_open_deg, pm_short_deg; the ``sequence`` bench's coil short: met: 64.5 / 74.8 / 86.9 deg at their lowest (buf_stb); the short at code 0 recovers in 9.4 to 17.7 us at every corner (sequence, extracted).
   * - R6
     - CI time had no budget.
     - moderate
     - osc runs of at most 150 cycles; runs and steps in the README.
     - CI wall time in the README: open: 38 min 47 s on a clean clone of 3a27a6f (pending ci-time).
   * - S1
     - BIAS_EN rising with OSC_EN high skips the preset and the hold.
     - serious
     - The internal enable waits for the bias and COIL (rdy).
     - the ``sequence`` bench's power-up at every corner: met: osc_ok 1, t90 from BIAS_EN 22.5 to 59.9 us at every corner and both codes (sequence, extracted).
   * - S2
     - CCCII4's offset puts DC through the sections (HD2).
     - serious
     - Cascoded Z copies; offset budget; THD over 8 mismatch samples.
     - ``osc`` thd_pct over 8 samples: open: every run settles; THD 0.24 to 1.58% and one sample at 2.33% at code 0, nearly all HD2 (osc, tt, extracted; pending); R_L 560 kohm takes it to 1.76% but puts one sample's COIL outside the ready window (design notes, item 55).
   * - R7
     - Squegging at fast code 15: the fast attack takes IB4 to zero, bursts every 4 us; the first
       power-up falls into the same cycle.
     - serious
     - Large-signal loop gain at most 0.5 at its 180-degree point, or bounded authority; growth
       a cycle to the lag at most 1.3.
     - ``osc`` amp_ratio (steady_amplitude row) and the ``sequence`` bench: met at the corners: amp_ratio 0.998 or more (osc), amp_ratio 0.995 or more after every event that restarts; every such event within 70.6 us (sequence, extracted).
   * - R8
     - A run that does not oscillate steadily passes rows (fast code 0 met code_range_low with
       bursts).
     - serious
     - osc_post prints no f, THD, amplitude, t90 or supply when osc_ok is 0.
     - tests/test_osc.py (bursts and unsettled records give no steady figure): met.
   * - R9
     - The release from standby kicks the core: zp3 carries 301 nA in standby at fast code 15.
     - serious
     - Sections free in standby, no hold on y1..y3; the release only raises IB4.
     - ``osc`` i3_kick_ratio (release_kick row, at most 1.5): met: i3_kick_ratio 0.23 to 1.20 at the corners (osc, extracted).
   * - R10
     - The code range is compressed three ways: 1.344 to 2.835 MHz at tt for a 3.73:1 DAC.
     - serious
     - Range budget; faster gain stage with a lower R1; wider DAC.
     - ``loop`` bench; code_range rows at every corner and over mismatch: met: 0.791 to 1.209 MHz at code 0 and 2.842 to 4.088 MHz at code 15 at the corners, 0.952 to 1.040 and 3.358 to 3.645 MHz over the 8 samples (osc, extracted).
   * - R11
     - A half-wave detector where a full-wave rectifier is specified; its ripple at f0 fired the
       fast attack.
     - serious
     - Full-wave rectifier, ripple at 2 f0.
     - ``osc`` ib4_ripple_pct (ib4_ripple row): met: ib4_ripple_pct 0.36 to 0.90% at code 0, under 0.01% at code 15 (osc, extracted).
   * - R12
     - Records disagree with the netlists (zp3 in standby, a COIL latch that was not there).
     - minor
     - Notes rewritten from the present netlists, each figure naming its bench.
     - doc/design-notes.md.
   * - N1
     - A 4.33:1 DAC with R1 = 33 kohm cannot cover 1.4 to 2.8 MHz at every corner: the excess
       phase that does not scale with the code is about 15 deg/MHz, so slow code 15 lands at
       2.59 MHz and fast code 0 at 1.51 MHz.
     - serious
     - Find the fixed delay with the loop bench and cut it; take the DAC span from the
       multiplied budget (5.1:1 for zero margin if the delay stays).
     - ``loop`` bench at tt, slow and fast; code_range rows: met: f360 at code 15 2.87 MHz at slow (core_loop, extracted); fast code 0 at 1.22 MHz (osc).
   * - N2
     - A DC replica at the setpoint against a sine settles the coil 20 to 70% high, outside
       150 to 250 mV at fast.
     - serious
     - Replica driven with the same law (mean-to-peak ratio), pair kept in weak inversion.
     - ``osc`` coil_mv at every corner and both codes, and ``agc_set`` over mismatch: met: 181.1 to 220.0 mV at the corners, 173.6 to 222.6 mV over the 8 samples (osc, extracted); the AGC's setpoint alone 182.6 to 207.2 mV over the samples (agc_set, tt, schematic).
   * - N3
     - The preset (a PTAT fraction) cannot follow the critical IB4 (U_T/R1) across corners, and
       the PI adds to IB4 during the growth.
     - serious
     - I4TAIL tracks U_T/R1; PI held at the preset until the level nears the setpoint.
     - ``osc`` t90 and i3_kick_ratio at slow and fast: met: t90 20.6 / 34.7 us slow and 12.7 / 21.4 us fast, kick 0.64 / 0.23 and 1.20 / 0.35 (osc, extracted); the preset follows the drawn core's critical IB4 (core_tail_ratio 2.05 to 2.91).
   * - N4
     - rdy has no defined power-up state and its delays no reset: AVDD ramping under high pins,
       or a short BIAS_EN low pulse, skips the preset.
     - serious
     - Reset-dominant latch, its timer discharged by the inverted BIAS_EN.
     - the ``sequence`` bench's power-up at every corner and both codes: met (sequence, extracted).
   * - N5
     - A 4 mV kick into y1 is 1.8x the running swing at code 15, and a turn-on from zero IB4
       adds skew.
     - moderate
     - Standby IB4 at about half the critical value; a kick that scales with the running swing.
     - ``osc`` i3_kick_ratio at every corner: met: i3_kick_ratio 1.20 at most (osc, extracted).
   * - N6
     - After a release from a forced standby the core runs at the preset while the detector
       waits for the window, and a buffer in current limit could hold COIL's mean outside it.
     - serious
     - None needed on the runs: IB4 at the preset does not drive the core to its limits (at slow
       code 15 the kick even decays until the PI acts), and COIL returns to VCM in about 15 us.
     - ``sequence`` run 3 at every corner (code 15): met with the hold: t90 33.0, 57.1 and 32.9
       us at tt, slow and fast (extracted). Then ``osc`` over mismatch failed as this case
       predicts: at tt code 15 sample 1 COIL sits 250 mV off VCM in standby, the hold never
       ended and the coil ran at 621 mV (CI run on 677e642). The hold was taken out; the release
       rows are open again (signoff/pending). The hold is back on a test of whether COIL has
       settled (N11 to N15): sample 1 no longer holds it, and the release rows are met (CI run on
       49881ef).
   * - N7
     - Once the run latch has set the window no longer acts, so a coil short that moves COIL's
       mean could again be read as amplitude and kill the oscillation.
     - serious
     - None needed on the runs; a hold that acts whenever COIL leaves the window was tried and
       locked up after the short (design notes, item 57).
     - ``sequence`` run 1 (20 us coil short at code 0) at every corner: met with the hold: t90
       14.0, 21.9 and 9.3 us at tt, slow and fast (extracted).
   * - N8
     - The hold timer's set could be lost while reb holds the run latch cleared, and nothing
       limits the wait for the window.
     - moderate
     - The timer's output is a level (htl stays low once the timer has run), so the latch sets
       as soon as reb falls. A COIL that never enters the window is a fault that also keeps rdy
       from setting at power-up; no limit is added.
     - ``sequence`` run 3 at slow: the timer had run at 10.5 us and the latch set when COIL
       entered the window (extracted). The wait without a limit is what failed on mismatch (N6).
   * - N9
     - A release from a standby in which COIL is still outside the window (just after a short)
       starts later than the 40 us of the start-up row.
     - minor
     - The 40 us start-up holds from a settled standby; the release with COIL off VCM has its
       own row (100 us).
     - ``osc`` t90 (settled standby): met (extracted); ``sequence`` release_t90_us: open at slow
       without the hold.
   * - N10
     - Recovery runs of 100 us or more at three corners cost more than the CI budget allows.
     - minor
     - Four sequence runs of at most 215 us a corner, side by side (design notes, item 59);
       CI time stays listed in signoff/pending.
     - ``.ci/run`` on a clean clone of 3a27a6f: 38 min 47 s, 279 core-minutes (open, pending
       ci-time).
   * - N11
     - During a long hold at the low code the oscillation grows toward its free-running limit
       (about 620 mV), and its ripple on a single 2 us filter (35 mV at 1.4 MHz, 65 mV at 0.8
       MHz) crosses the settled test's thresholds every cycle, so the hold never ends.
     - serious
     - cf has two poles (1.4 and 1.2 us at 27 C): about 10 mV of ripple for 600 mV at 0.8 MHz;
       a wide window of VCM +-0.5 V on the mean.
     - The ready cell alone with a 600 mV sine at 0.8 MHz on COIL: settled stays set (tt and
       slow, scratch run of vsine_ready); ``sequence`` run 3 at every corner: release_osc_ok 1, t90 35.9, 54.2 and 22.8 us at tt, slow and fast (CI run on 49881ef, extracted).
   * - N12
     - The hold timer starting from OSC_EN, not from the internal enable, would have run out
       before the core starts when OSC_EN rises before rdy; the settled flag is already set.
     - serious
     - None needed: the AGC's hold timer and the hold run from the internal enable oei (OSC_EN
       and BIAS_EN and rdy), so the 5 us start at oei's edge.
     - ``sequence`` runs 1 and 2 (BIAS_EN rising with OSC_EN high): power_osc_ok 1 at every
       corner: power_t90_us 22.5 to 60.4 us (CI run on 49881ef, extracted).
   * - N13
     - A settled flag left high from standby could end the hold before the move of COIL at the
       release has been seen.
     - moderate
     - tf is emptied at once by any unsettled reading; the hold lasts at least the timer's 5 us
       after oei rises, and the hold lasts until COIL has settled anew (the D latch that first
       did this for a flag low at the release was removed with A4).
     - ``sequence`` run 3 (release with C1 0.5 V off VCM) at every corner: met (CI run on 49881ef, extracted).
   * - N14
     - The NMOS pairs of the settled test have no headroom while C_DC charges at a power-up
       (COIL under about 0.9 V); their outputs could read as settled, and a COIL stuck at a rail
       would pass.
     - moderate
     - A wide window (VCM +-0.5 V) on the same filtered COIL with the former window's
       comparators, ANDed with the settled test.
     - The ready cell alone with COIL ramping from 0 V and with COIL held 0.6 V over VCM: rdy
       sets only once COIL is inside the window and still, and never at +0.6 V (tt and slow,
       scratch runs); ``ready`` over 8 samples: 16.1 to 18.2 us, the sample 253 mV under VCM included (CI run on 49881ef, extracted).
   * - N15
     - A longer hold at the preset delays every start-up: the release itself moves COIL's mean a
       little, so the settled test could hold a plain release and miss the 40 us start-up.
     - moderate
     - The hold ends on the settled test only if COIL was not settled at the release (the D
       latch sh, transparent in standby); a release from a settled standby keeps the timer's 5
       us. The latch changed no start-up and was removed with A4.
     - ``osc`` start-up at slow code 15: 39.3 us in the first cut, with or without the latch;
       the cause was the ready filter's current into vcm, not the hold (design notes, item 61).
       35.0 us with the filter's first section at 0.49 Mohm (CI run on 49881ef, extracted).
   * - A1
     - rhigh sets the PI's zero, both ripple poles and the hold timer, 1.45 times typical at slow
       and 0.60 times at fast, while Rz moves the crossover the other way: 33.2 degrees at slow
       code 15 and 44.96 at fast code 0.
     - serious
     - Every time constant of the loop and of the ready cell in rppd, the loop re-centred (Rz
       250 kohm, Cint 32 pF, filters 200 kohm with 1.74 pF, Cp 1 pF, OTA tails 0.4675 of qd),
       and the preset 50 mV under vb, over the critical IB4 at every corner (design notes, item
       65).
     - ``agc_stb`` at both end codes and every corner: 57.2 / 51.3 / 47.2 / 50.6 / 61.6 / 62.8
       degrees at tt 0 / tt 15 / slow 0 / slow 15 / fast 0 / fast 15; ``osc`` t90 at slow code
       15 36.1 us, IB4 ripple 0.88% at slow code 0 (extracted; README for the CI run).
   * - A2
     - The code compensation falls short: the envelope's own lag below the crossover is larger at
       code 0 (the loop's phase at 25 kHz -138 to -147 degrees against -104 to -118 at code 15).
     - serious
     - A second 16 pF joins Cint at codes 0 to 7 (b3 low), so the PI's zero follows the code
       (8 us at the upper codes, 12 us at the lower); 32 pF gave 10 degrees more but a start-up
       of 45 us at code 0.
     - ``agc_stb`` at code 0: 47.2 / 57.2 / 61.6 degrees at slow / tt / fast; ``osc`` t90 at
       code 0 29.2 / 35.0 / 34.0 us (extracted).
   * - A3
     - The loop-gain injection cannot decide 45 +- 2 degrees: tones on each other's products,
       15 mV peaks, a window 10 us after the injection, an octave's interpolation.
     - moderate
     - Seven 1 mV tones at the odd multiples of 25 kHz with spread phases, ramped in 30 us before
       the window; vint and vg smoothed alike against the detector's ripple; every multiple of
       25 kHz fitted; the margin on cubics in log f (design notes, item 67).
     - Tests on synthetic loops with one or two poles over the crossover catch a margin 5
       degrees off and a swapped sign; ``agc_stb`` against 13-tone reference runs within 0.05
       degrees at tt and fast code 0 and 0.3 at tt code 15 (extracted).
   * - A4
     - Standby operating points not found (agc_stb at slow code 0, the model bench's transistor
       runs at slow code 2 and tt code 3) and stack nodes held by rshunt alone.
     - serious
     - The D latch removed; stack nodes defined in standby (ni5, ni6 and lr1 of the AGC, lr1, lr2
       and sn1 of the ready cell); the run latch's standby state as a nodeset; one IREF
       reference in every bench, 10 Mohm with 5 pF at the pin (design notes, items 64 and 66).
     - Operating-point runs of the failing cases; ``agc_stb`` ran to its end at every corner and
       code; the ``sequence`` run 1 at slow, which stopped as htd rose with ni5 precharged to
       avdd, runs through with ni5's NMOS (extracted); every run of the CI run (README).
   * - A5
     - The 0.6 level comparator never acts: reb falls only once htd is high, and sac is held at
       vcm while reb is high; its path draws about 6.4 uA.
     - moderate
     - Removed, with its replica taps and tails; the run latch sets on the hold timer (design
       notes, item 66).
     - ``osc`` at tt before and after: the same frequency, THD, amplitude and t90, supply 1.030
       and 0.777 mA (extracted); ``sequence`` at every corner in the CI run (README).
   * - B1
     - The settled input stl would have no effect once the run latch sets on htd alone, so a
       first power-up would release the PI while C_DC still charges and wind IB4 to zero.
     - serious (as reported)
     - None: the run latch is reset-dominant and reb stays high while htd and stl are not both
       high, so run cannot set before COIL has settled; the internal enable also waits for rdy,
       which needs COIL settled after a power-up.
     - ``sequence`` runs 1 and 2 (BIAS_EN rising with OSC_EN high, C_DC empty) at every corner
       (CI run named in the README; power_t90_us 53.4 us at slow code 0, extracted).
   * - B2
     - A fixed 5.5 us hold with a preset 1.12 to 1.77 times the running IB4: at fast the coil
       reaches the zn4 limit during the hold, far over the overshoot budget of 1.3, and the
       f_lowest crossing starts in 48.9 us.
     - serious
     - Open: a preset that tracks the critical IB4 (a DC replica of CCCII4 against a copy of R1),
       or a preset offset that falls with temperature; the trade taken is recorded in the design
       notes, item 65. An amplitude-sensing end of the hold was tried and not kept: the overshoot
       is made after the hold, while the PI takes IB4 from the preset (item 69).
     - ``osc`` at fast codes 0 and 15 and the f_lowest crossing (doc/crossings.md); listed in
       signoff/pending (crossing-f_lowest-startup).
   * - B3
     - The margin at slow code 0 (47.2 degrees) is under 50 and under a 10% margin on 45.
     - moderate
     - Not taken: 32 pF at codes 0 to 7 gave 53.8 degrees (former injection) but a start-up of
       44 to 45 us at code 0 (design notes, item 65, attempt 3). Codes 7 and 8 are not measured.
     - ``agc_stb`` at slow code 0 (CI run named in the README).
   * - B4
     - A long coil short winds the integrator to its maximum-IB4 end, and the coil returns at the
       zn4 limit for about as long as the short lasted.
     - moderate
     - Open: a clamp of vint near the steering pair's range, or a re-armed preset after a long
       low reading; not built.
     - ``sequence`` run 1 covers a 20 us short (short_t90_us 18.7 us at slow, extracted); a 100 us
       short was not run.
   * - B5
     - A code step 0 -> 15 at slow could run away to the zn4 limit, since the gain stage's
       expansion at the larger swing outweighs IB4's fraction.
     - moderate
     - None for slow: the step recovers in 9.3 us there; at fast it takes 86.0 us, within the
       100 us row.
     - ``sequence`` run 4 at every corner (60.0 / 9.3 / 86.0 us at tt / slow / fast in the check
       run on f4d4116, extracted).
   * - C1
     - Slow cold transistors at 3.0 V with bcs passives: a limit cycle at code 0.
     - serious
     - Steering range 0.2 to 0.8 I4TAIL, degenerated pair (item 71).
     - signoff/vsine_crossed.toml: steady at both codes; THD 2.36% open.
   * - C2
     - Benches fed IREF 2.8% high; with 10 uA, slow code 0 THD 2.10%, code 15 2.7987 MHz.
     - moderate
     - C1..C3 54.0 um; trims of the DC error not kept (items 70, 72).
     - ``osc`` at slow: 1.65%, 2.8458 MHz.
