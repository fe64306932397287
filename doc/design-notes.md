# vsine: design notes

Each design failure met so far, with its cause and fix, and each place where the design left the
plan (architecture and budgets) and why. Items 1 to 36 are figures of schematic simulations with
the kit's models at the typical corner (tt, 3.3 V, 27 C) unless a line says otherwise; from item 37
on the whole oscillator runs on the extracted core, and the figures say so. The benches named are
in benches/ and run with `signoff sim CONFIG BENCH --corner C` on the configuration that holds
them (README). "Loop-gain AC runs" were early design runs of the core with the loop opened at y4
and an ideal IB4; the loop bench (benches/loop.sp) replaced them, and its figures supersede theirs.
"osc runs" are runs of the osc bench during the design, with the circuit as it stood then.

## Where the design left the plan

- **CCCII4 in moderate inversion at L = 1 um.** A weak-inversion gain stage expands (its gain on
  the fundamental grows with the y4 swing); a strong-inversion one at L = 2 um (NMOS 5.2u/2u, PMOS
  23.6u/2u) was linear but put 335 fF on y4: with R1 a pole at 3.4 MHz, 15 degrees of excess phase
  at code 0 and 30 at code 15 (loop-gain AC runs). At 6u/1u and 24u/1u the pole is near 8.5 MHz (9
  and 18 degrees at the end codes with C1..C3 5.4 pF, same runs), the stage is linear over its running swing (about 15 mV at y4), and its IB
  sources stay in saturation.
- **The critical loop gain is about 5, not 8, and R1 is 100 kohm.** Excess phase lowers the
  oscillation frequency, where each section is less attenuated: the loop-gain AC runs cross 360
  degrees with R1/RX4 near 5 at code 0 and 3.5 at code 15. R1 = 100 kohm puts the critical IB4
  near 0.8 uA at code 0 and 0.5 uA at code 15 (5.4 pF).
- **C1..C3 are 5.4 pF, not 10 pF.** Moderate inversion and excess phase lower f0 most at the top
  code: at 10 pF the end codes gave 0.84 and 1.95 MHz (osc runs) against the ideal 1.1 and 4.1.
  5.4 pF centres the range on the simulated frequencies: 1.34 and 2.84 MHz at tt, geometric centre
  1.95 MHz. The range is 2.1:1 where the DAC spans 3.7:1, too narrow for the corners (open, below).
- **R_L is 360 kohm.** The AGC sets the coil's amplitude, so R_L sets only the core's own signal:
  0.55 uA at zp4 for 200 mV keeps CCCII4 at 0.6 IB4 (code 0) to 0.9 IB4 (code 15), inside its
  linear range and clear of its limit; at 180 kohm it ran at 2.5 IB4 at code 15.
- **zn4 is current-limited at about 3 IB4.** A class-AB stage has no bound: with a y4 swing of a
  few U_T its output grows exponentially, and the loop's sinh sections expand as well. The cascodes
  at zn4 take their gates from diodes at 3 IB4, so the core's swing is bounded and proportional to
  IB4 at any amplitude, and taking IB4 down always takes the oscillation down.
- **The Z mirrors are cascoded, gates at x.** See failure 12.
- **IB1..IB3 and the IB4 tail stay on in standby**, and nothing holds y1..y4: each section sits
  at its own DC point, so the release moves no node by more than the running swing.
- **The IB4 tail follows the code: (35 - code) units, PTAT.** The critical IB4 falls with the
  code (excess phase grows with f0). The tail is 3.92 uA at code 0 and 2.24 uA at code 15 (dac
  bench, tt), 2.05 to 2.91 times the drawn core's critical IB4 over the corners (core_loop,
  extracted), and every level of the amplitude loop that acts on IB4 is a fixed fraction of it
  (below).
- **IB4 is steered in fractions of I4TAIL.** Equal PMOS units (2u/4u, gates at 0.40 AVDD) split the
  tail: 4 of 20 go straight to ib4, 8 into a weak-inversion steering pair and 8 to avss. IB4 is
  0.2 I4TAIL in standby (about 0.54 of the critical value, loop gain about 0.5), 0.4 I4TAIL at the
  preset (vint at vb, about 1.08 of the critical value) and at most 0.6 I4TAIL (1.6x). No path can
  take IB4 below 0.2 I4TAIL, so no large-signal path of the loop can collapse the oscillation, and
  the fractions carry over if the tail is scaled with the critical IB4.
- **There is no fast attack.** The zn4 limit bounds the core's swing, and the steering floor and
  ceiling bound IB4; the PI alone corrects the start-up overshoot (failure 21).
- **The detector is a full-wave pair of soft extremes, attenuated and even.** COIL - VCM reaches sac
  through 2 pF against 4 pF (a third, about 2 n U_T at the setpoint), and sac is reset to vcm in
  standby. An NMOS pair follows the soft maximum of sac and vcm, a PMOS pair the soft minimum; their
  difference is even in the signal, with ripple at 2 f0. The replicas are the same pairs with vcm
  + v and vcm - v on their gates (taps of a rppd chain through vcm, ratiometric to AVDD), so both
  sides follow one even law and the slope factors drop out to first order.
- **The PI is held at the preset until the level reaches 0.6 of the setpoint.** A latch, cleared
  while the internal enable is low, holds vint and Cint at vb; it is set by a comparator against a
  replica at 0.6 of the setpoint, or at the latest 5 us after the release by a timer.
- **The internal enable waits for the bias and COIL.** oei = OSC_EN AND BIAS_EN AND rdy (cell
  vsine_ready): rdy is set once a timer capacitor, emptied by the level-shifted BIAS_EN's complement
  and charged through 2 Mohm, passes its inverter's threshold (about 15 us after BIAS_EN), and COIL,
  filtered at 80 kHz, has stayed within vcm +- 50 mV for about 5 us. The latch is reset-dominant
  while the timer is below its threshold, so a power-up or a short BIAS_EN low pulse restarts it.
- **The release is soft.** The steering pair's reference rises from 150 mV under vb to vb over
  about 1.5 us after the release (0.5 Mohm, 1 pF), so IB4 moves from the floor to the preset over
  a few cycles (item 41).
- **New ports.** vsine_agc has `en` (bias_en) to switch its dividers off; vsine_cccii has `cn`,
  `cp` (the zn cascodes' gates). vsine_core holds the MOS core alone; vsine_ready, the enable gate
  and the ib4 capacitor are at the top level (section "The drawn core" below).

## Failures met, with cause and fix

1. *ngspice parameter names.* A subcircuit parameter `ln` broke the kit's model expressions
   (`ln` is ngspice's logarithm). Fix: the size parameters are wtn, ltn, ngtn, wtp, ltp, ngtp.
2. *`temper` in `.param`.* ngspice evaluates `.param` once, without the temperature. Fix: PTAT
   bench currents are B-sources.
3. *IB imbalance in the CCCII.* The NMOS copy that feeds the top PMOS source sat at 1.3 V more
   V_DS than the input diode: top and bottom IB differed by about 20% in the gain stage. Fix: a
   diode-connected PMOS in series (XMB5) brings its drain near the input diode's voltage.
4. *Z-mirror gains, first cut.* zn's mirror levels saw 1.6 V more V_DS than their diodes (zn gain
   1.10 to 1.19). Fix then: level-shift diodes; superseded by failure 12.
5. *Short-channel gain stage.* CCCII4 at L = 0.5 um carried several uA of DC error current (DIBL
   against the different V_DS of M1 and M3). Fix: L = 1 um or more in the gain stage.
6. *The detector read DC as amplitude.* The zp4 error across R_L put COIL tens of mV off VCM, read
   by a DC-coupled half-wave detector as amplitude. Fix: AC coupling.
7. *Fast attack through a diode* that could never conduct. Fix: a current comparator.
8. *Fast attack into the integrator wound the loop up* (IB4 to zero, 100 us to come back). Fix:
   first a bounded clamp through Rz, finally the proportional limiter on IB4 (above).
9. *Hold switches inverted in a design bench* (a bench-only switch model). The product's hold is
   transmission gates in vsine_core.
10. *Runaway at the release.* With the strong-inversion gain stage the loop gain at the preset was
    1.7x the critical at the crossing (loop-gain AC runs: the y4 pole), the envelope grew 2 to 2.5x
    a cycle and the core reached its limits within 4 us at both end codes. Fix: the gain stage at
    L = 1 um (above).
11. *Gain-stage headroom at 0.2 V overdrive.* Its IB sink under the PMOS diode was left 0.3 V of
    V_DS: the Y input drew current and the loop gain stopped rising with IB4 above 3 uA. Fix: a
    lower overdrive (6u/1u, 24u/1u).
12. *DC at zp from the Z mirrors.* The NMOS copy at zp saw about 1 V more V_DS than its diode and
    ran 11% high (op at code 15): 200 nA of DC at zp3 with y at x, against 140 nA of signal. Fix:
    every Z copy cascoded with its gate at x; now 23 nA (code 15) and zn against zp 0.2% (code 0)
    and 1.2% (code 15) (cccii bench).
13. *The core stayed at its limits with IB4 at 0.1 uA.* Class AB alone has no bound (above).
    Fix: the zn4 limit. A loose limit (8 IB4) still held a second, large mode at 2.3x the
    setpoint and 0.58 MHz at code 0; 3 IB4 does not (osc runs).
14. *A blind detector at the release.* The coupling node still carried the power-up step 10 us
    after BIAS_EN (1 V under vcm; its time constant is 8 us), so the detector saw nothing until
    the core was at 2x the setpoint. Fix: the coupling node is reset to vcm in standby.
15. *The fast attack fired on ripple.* The half-wave detector's ripple at f0 (+-19 mV at code 0)
    crossed the 1.2x threshold every cycle near the setpoint and chopped IB4 from 1.2 uA to zero
    within each cycle, throwing the core into a slow, large mode. Fix: threshold at 1.5x, a
    second 250 kHz pole on the fast path and 5 pF on ib4.
16. *The amplitude loop rang at 130 kHz* with a 0.2 uA OTA: its crossover sat near the ripple
    poles. Fix: a 70 nA OTA, Cint 10 pF, Cp 0.5 pF: phase margin 70 degrees at code 0 and 96 at
    code 15, crossover 44 and 54 kHz (agc_stb bench).
17. *Headroom trials that cost more than they gave.* VCM at 0.55 AVDD (more room for the PMOS
    side) lowered f0 by 3% and raised THD at code 15 from 0.45% to 0.77%; a 4 IB4 limit with
    wider IB sinks raised the start-up overshoot to 2.9x the setpoint and left a 2.7% drift at code
    0; a 10 um long zn4 cascode slowed zn4 (f0 -4%, THD 2.2% at code 15) (osc runs). All three were
    taken back; the core's devices keep 16 mV or more of saturation margin (headroom bench).
18. *Initial conditions ignored.* `ic=` on C_DC does nothing without `uic`: the benches started
    with C_DC at whatever the first operating point gave (COIL at 2.7 V with the buffer off). Fix:
    `.ic` lines on COIL and the coil node.

19. *A COIL-settled latch that did not help* (second review, case 1; design runs, taken back).
    A +-45 mV window on COIL against vcm set a latch that gated the internal enable. First the
    window read "settled" as BIAS_EN rose, with vcm and COIL both still near 0 V; a 5 us filter
    on the window cured that, but the first power-up still ended in the large mode, the
    comparator's toggling each cycle tripled the osc bench's run time, and the latch is not in
    the circuit. The enable_seq bench keeps the case (pending).
20. *The fast corner* (3.6 V, 125 C, ff): the sections' DC error grows hot (zp3 carries -83 nA in
    standby against +23 nA at tt), and the hold's release turns it into a kick of about 3x the
    setpoint within half a microsecond; the core then stays in a large, slow mode. Tried in osc
    runs at fast: a preset 10% lower (t90 at tt code 15 went to 43 us, fast unchanged) and zp4
    limited like zn4 (THD at tt up to 0.68%, fast unchanged); both taken back. Three attempts
    are recorded here (preset, zp4 limit, and the latch of item 19 for the related first
    power-up); the row stays pending until the whole specification is built.

21. *Squegging* (fast corner, code 15, and tt at 125 C). The fast attack could take IB4 to zero
    with about 1.8 us of lag and a loop gain near 20 at its 180-degree point: the oscillation died
    within a microsecond and a burst rebuilt every 4 us. Fix: the fast attack is gone, and IB4 is
    steered between fixed fractions of I4TAIL (0.2 to 0.6), so the loop has no authority to take
    IB4 below about half its critical value.
22. *A DC replica with the wrong law.* The first full-wave replica had vcm + v on one gate of each
    pair and vcm on the other. Its mean then carries a linear term, v (1/n_N - 1/n_P) / 2, that the
    sine's mean does not, and the coil settled at 245 mV (osc run, tt, code 0). Fix: vcm + v and
    vcm - v on the replica's gates, an even law on both sides; 210 mV with the taps unchanged, then
    the taps were trimmed.
23. *The detector read the code.* With 1 uA tails the coil settled at 179 mV at code 15 and 207 mV
    at code 0 (osc runs, tt): the common sources did not follow the falling gate at 2.8 MHz. Fix:
    3 uA tails; 209 and 210 mV (osc runs, tt).
24. *A kick into y4 of 20 fC* (6 fF from oei) put 100 mV on y4: i3_kick_ratio 31 (osc run, tt,
    code 0). Fix: no kick. The step of IB4 from the standby level to the preset starts the
    oscillation (i3_kick_ratio 1.17 at code 0 and 0.43 at code 15, osc, tt).
25. *The hold never let go at code 15.* At the preset the core settled on its own at 0.9 of the
    setpoint (179 mV) and the comparator at 0.8 never fired (osc run, tt, code 15). Fix: the
    comparator at 0.6 of the setpoint, and a 5 us timer that sets the run latch whatever the level.
26. *A slow tail after the overshoot.* The loop's proportional gain was about 0.5 (agc_stb, tt,
    code 0: |T| 0.67 at 25 kHz and 0.44 at 50 kHz, phase margin 104 degrees at 15 kHz), so the coil
    crept the last 20% in 40 us (t90 41 us, osc, tt, code 0). Fix: the OTA's tails at 120 nA in
    place of 40 nA; t90 25 us at code 0 and 7.2 us at code 15, and 130 degrees at 41 kHz at code 15
    (osc and agc_stb, tt).
27. *Operating points that did not converge.* With BIAS_EN low, or in standby, many nodes of the new
    AGC and ready circuit carry no current. The unit split of I4TAIL, the ready circuit's COIL
    filter with its capacitor to avss, and unbiased comparator outputs each stopped the operating
    point (op runs of the enable_seq and agc_stb decks). Fixes: a 100 kohm feed from i4tail into the
    split, the filter capacitor to vcm, comparator outputs pulled to a state while unbiased, and
    `.option rshunt=1e12` (1 Tohm on every node) in the benches of the whole oscillator.

## Code range revision

The first circuit spanned 2.1:1 at typical for a DAC of 3.73:1. The loop bench (benches/loop.sp)
now opens the loop on the wire from zp3 to y4 by Tian's injection, so both sides keep their real
loads and the DC loop stays closed, at a fixed PTAT IB4 that it moves to the critical value in
three passes. It replaces the loop-gain AC runs above. It prints f360_mhz, the critical IB4, the
excess phase against three ideal sections with the simulated RX (a replica section at the DAC's IB)
and the measured C, and its split at f360: the gain stage with section 1's loss (ex_gain_deg),
sections 2 and 3 with zp3 (ex_sec_deg), and the y4 node (ex_y4_deg, from its admittance).

| Loop bench, code 0 / 15 | f360 (MHz) | IB4 crit (uA) | excess (deg) | gain / sections / y4 (deg) |
|---|---|---|---|---|
| first circuit, tt | 1.346 / 2.851 | 0.742 / 0.478 | 31.2 / 62.0 | 12.4 / 9.8 / 9.2 and 35.9 / 8.9 / 17.3 |
| first circuit, slow | 1.011 / 2.295 | 0.625 / 0.401 | 29.1 / 56.0 | 10.6 / 11.1 / 7.7 and 30.1 / 10.3 / 15.7 |
| first circuit, fast | 1.679 / 3.361 | 0.938 / 0.641 | 35.2 / 68.1 | 15.1 / 9.8 / 10.4 and 41.4 / 8.3 / 18.5 |
| revision, tt | 1.036 / 3.740 | 1.84 / 1.05 | 19.7 / 42.3 | 2.0 / 13.2 / 4.7 and 14.0 / 13.3 / 15.0 |
| revision, slow | 0.798 / 3.013 | 1.84 / 1.04 | 14.8 / 36.0 | 0.8 / 10.5 / 3.9 and 10.4 / 12.0 / 13.7 |
| revision, fast | 1.292 / 4.414 | 2.08 / 1.19 | 24.5 / 48.7 | 3.1 / 16.2 / 5.4 and 18.0 / 15.0 / 15.7 |

The fixed delay was the gain stage. Its zn path (two mirrors at L = 2 um and the 4 um long limit
cascodes at 0.5 uA) cost 12 degrees at code 0 and 36 at code 15, and R1 with the 200 fF at y4
(8 MHz) another 9 and 17. The sections' own excess phase is near 13 degrees at both ends, so it
offsets the frequency and barely compresses the range. The changes:

- R1 is 56 kohm and CCCII4 runs at about 3 times its former current (same translinear devices):
  the y4 pole moves to 11 to 15 MHz.
- CCCII4's Z mirrors are at L = 1 um, its zn limit cascodes and their diodes at 0.5u/2u and 1u/2u,
  its NMOS IB sources at 32u/2u (the ib4 diode, XMB1, XMB2; XML1 three times that).
- The DAC is IB(code) = (6 + 2 code) x 50 nA, 0.30 to 1.80 uA, a span of 6.0:1. The two base
  units taken off widen the low end; IB(15) fell from 2.05 to 1.80 uA, which lowers IC at code 15.
- The Z copies' cascodes take their gates from diode stacks at IB (item 36).
- C1..C3 are 4.67 pF, centred between the fast corner at code 0 and the slow corner at code 15
  (4.49 pF on the extracted core, item 39).
- i4tail is (35 - code) units of 0.139 uA, PTAT: 4.86 uA at code 0, 2.77 uA at code 15 (dac bench,
  tt), about 2.6 times the critical IB4 at typical.

Range budget (loop bench, cccii bench; each compression is the ratio at code 0 over that at code
15, and the f360 span is the DAC span divided by all three):

| | tt | slow |
|---|---|---|
| DAC span | 5.99 | 5.99 |
| RX ratio (1.03 to 1.30 tt, 1.28 to 1.58 slow) | 1.27 | 1.23 |
| sections' inner poles (excess 13.2 to 13.3 deg tt, 10.5 to 12.0 slow) | 1.00 | 1.02 |
| gain stage and R1 C_y4 | 1.30 | 1.27 |
| f360 span | 3.61 | 3.78 |

Corner spread on f360: slow is 0.77x typical at code 0 and 0.81x at code 15, fast 1.25x and 1.18x.
Both ends hold at every corner with about 8% of margin (1.292 MHz at fast code 0, 3.013 MHz at slow
code 15). The osc bench agreed with the loop bench within 0.2% at code 0 and 1.7% at code 15 (tt,
1.041 and 3.639 MHz against 1.042 and 3.702, before item 36).

Failures and trials of this revision:

29. *Critical IB4 rose faster than 1/R1.* At R1 = 33 kohm the critical IB4 was 5.1 uA at code 0
    (6.9 times the first circuit's, loop bench, tt), because CCCII4 leaves weak inversion and less
    excess phase raises the critical gain, while the range grew only 4% over 56 kohm. Fix: 56 kohm.
30. *Short limit cascodes starved the Z copies.* At 1u/1u and 2u/1u (W/L 1 and 2) the limit
    diodes at 3 IB4 sat too close to the cascodes' own V_GS: XMN5 of CCCII4 had -27 mV of margin
    (headroom bench, slow, code 15) and the critical IB4 rose. Fix: W/L 0.25 and 0.5 at L = 2 um,
    narrow for a fast source node (f360 1% lower than at L = 1 um, loop bench).
31. *CCCII4's IB sink in triode at the slow corner.* At 3 times the current XMB1 (under the PMOS
    diode) had -40 mV at the headroom bench's operating point, where the AGC gives IB4 the whole
    tail (4.0 uA at slow code 0). Fix: W/L 16 at L = 2 um; 54 mV at the running IB4 (loop bench,
    slow, code 0), 15 mV with the whole tail (headroom bench).
32. *A U_T/R1 tail tracked worse than PTAT.* A beta multiplier of the gain stage's NMOS (3u/1u, K
    = 4) on an rppd replica of R1 gave 0.71x typical at slow and 1.47x at fast (design runs), but
    the critical IB4 goes 1.00x and 1.13x (code 0): at 3 times the current CCCII4's RX departs from
    U_T/(2 IB4) as the sections' does (RX ratio 1.28 slow, 0.87 fast at IB(0)). The PTAT current
    (0.78x, 1.33x) lands closer: i4tail over the critical IB4 is 2.15/2.18 slow, 2.63/2.64 tt and
    2.95/2.94 fast at codes 0/15 (loop bench). The tail stays PTAT.
33. *Wider sections meet the RX row but not the range.* Translinear devices at twice the width
    give RX ratio 1.48 at slow code 15 (cccii bench) but the same f360 (2.880 against 2.889 MHz,
    loop bench, slow, code 15): their inner-pole phase grows from 13.9 to 19.3 degrees. Not taken.
34. *A wider CCCII4 PMOS for headroom* (48u) put 326 fF on y4 and cost 6% at code 15 (3.46 against
    3.70 MHz, loop bench, tt). Not taken.
35. *R_L and THD at code 0.* THD of i3 at code 0 rose from 0.21% to 1.12% with the revision (osc
    bench, tt), and R_L = 560 kohm brought it to 0.74% but lengthened t90 to 44 us at both codes.
    R_L stays at 360 kohm until the amplitude loop is redesigned.
36. *Z copies referred to vcm.* With the cascode gates at x, the copies sat at vcm - V_GS and their
    diodes at V_GS: zn against zp 2.7% at slow IB(15) and 2.6% at fast IB(0) (cccii bench). Fix:
    nbc and pbc from a stack of a Z diode and a cascode-sized diode at IB in each CCCII: 0.60/0.73%
    slow, 0.91/1.06% tt, 1.30/1.52% fast at IB(0)/IB(15). The loss path's zn gain is now within
    2% of 1 at slow, which raised f360 at slow code 15 by 3%.

## The drawn core and the amplitude loop on it

The osc, agc_stb, enable_seq, recovery and coil_short benches simulate the extracted core
(signoff/vsine.toml), and core_loop opens the loop of the extracted core alone
(signoff/vsine_core.toml). The core holds the four CCCIIs and the bias; vsine_ready, the enable
gate and the ib4 capacitor moved to the top level (cells/vsine.sp), and vsine_core's ports are
y1..y4, zp3, zp4, iref, b0..b3, bias_en, ib4, i4tail, ivcm, iagc, ibuf, vcm, avdd and avss.

37. *Wiring capacitance on the sections' inner nodes.* The first drawing placed the three sections
    role by role across one 420 um bank, so every inner net (the translinear gates n1 and n2, the
    Z diodes d3 and d4) ran a track across the row and its columns crossed a channel of about 80
    tracks: 80 to 105 fF a net (extraction). The osc bench then gave 2.50 MHz at slow code 15
    (extracted, C1..C3 4.67 pF) against 2.8 needed. Design runs of core_loop at slow code 15 with
    the extracted capacitance removed net by net put the loss in the sections' d3 and d4, the gain
    stage's inner nets and y1..y3, in that order. Fix: each section and the gain stage in a bank
    of its own, so that their columns and tracks are short (24 to 39 fF on the inner nets);
    2.77 MHz at slow code 15 (osc, extracted, 4.67 pF).
38. *Start-up overshoot on the extracted core.* The wiring also lowers the critical IB4: about
    0.82 of the schematic's at tt and slow code 15 (core_loop in its first form, item 40, on the
    extracted and the schematic core). I4TAIL, sized
    on the schematic, put the preset near 1.3 times the critical IB4 and the PI, at 180 nA and 10
    pF, took long to pull it back. At slow code 0 the coil overshot to 600 mV and was still 2%
    off its final value at 120 us (osc, slow, extracted, first drawing); at tt code 0 the
    overshoot was 2.35 times the setpoint with t90 39.6 us (osc, tt, extracted, OTA at 180 nA).
    Fix: the I4TAIL units at L = 3.65 um in place of
    3 um (0.82 times, so the tail is again 2.5 times the critical IB4 of the drawn core), and the
    OTA's tails at 360 nA with Cint 5 pF (the PI's zero at 5.3 us, twice the proportional gain).
    With that PI the overshoot at tt code 0 fell to 1.84 times, and t90 was 20.7 and 25.9 us at
    tt, 26.8 and 39.4 us at slow and 12.1 and 15.4 us at fast, codes 0 and 15 (osc, extracted).
    Its phase margin was too low, and item 43 replaced the PI.
39. *Code 15 just under 2.8 MHz at slow.* With the compact drawing the osc bench gave 2.773 MHz at
    slow code 15 (extracted, C1..C3 4.67 pF). Fix: C1..C3 4.49 pF; 2.846 MHz at slow code 15,
    1.245 MHz at fast code 0 (osc, extracted).
40. *A loop bench referred to 100 kHz.* core_loop first swept from 100 kHz and took the phase
    there as the reference, where the three sections already turn about 10 degrees at code 0:
    its f360 read 1.26 MHz at tt code 0 against 0.99 in the osc bench. Fix: the sweep starts at 1
    kHz as in the loop bench; 1.019 and 3.528 MHz at tt (core_loop, extracted), against 0.991 and
    3.413 in the osc bench. The figures of items 37 and 38 from core_loop are from the first form
    and are compared only with each other.

41. *The release kicked the core.* IB4 stepped from the floor to the preset at the release, and
    the step moved CCCII4's X offset at once: over its RX (7 kohm at code 0) i3 jumped to 4 times
    its running amplitude (osc run, tt, code 0, schematic). Fix: the soft release above;
    i3_kick_ratio 0.76 at code 0 and 0.25 at code 15 (osc, tt, extracted).
42. *A ready window narrower than the core's own offset.* With vcm +- 50 mV the window could miss
    COIL, which the core's offset puts up to about 56 mV off vcm in standby at tt (osc runs,
    schematic). Fix: vcm +- 150 mV; the 80 kHz filter still keeps the comparators from toggling
    at f0.

43. *The amplitude loop's phase margin at code 15.* The envelope's gain to IB4 grows with f0,
    about three times from code 0 to code 15 (agc_stb, tt and slow), so one PI cannot give
    both ends the same crossover. The fix of item 38 (OTA 360 nA, Cint 5 pF) left 41.8 degrees at
    slow code 0 and no crossover under 100 kHz at code 15. Five further PIs were run (agc_stb at
    tt and slow, codes 0 and 15, with a 200 kHz tone added; osc at slow), figures as phase
    margin at tt code 0 / slow code 0 / tt code 15 / slow code 15:

    | OTA tails | Rz, Cint, Cp | margins (deg) | osc at slow, codes 0 / 15 |
    |---|---|---|---|
    | 360 nA | 1.06 Mohm, 10 pF, 0.5 pF | 52 / 48 / 23 / 19 | t90 27.9 / 32.0 us |
    | 180 nA | 1.06 Mohm, 10 pF, 0.5 pF | 57 / 58 / 43 / 35 | code 0 not settled (1.3% drift) |
    | 270 nA | 1.06 Mohm, 10 pF, 0.5 pF | 54 / 53 / 31 / 27 | t90 34.7 / 31.4 us |
    | 0.09 I4TAIL | 0.53 Mohm, 15 pF, 0.5 pF | 49 / 48 / 62 / 52 | code 0 not settled (2.0%), t90 54 us at code 15 |
    | 0.068 I4TAIL | 1.06 Mohm, 10 pF, 0.25 pF | 58 / 50 / 51 / 41 | t90 31.5 / 28.9 us |

    The OTA's tails now come from the eight units of I4TAIL that used to go to avss (0.4 I4TAIL
    into a diode, 0.068 I4TAIL in each tail: 270 nA at code 0 and 154 nA at code 15 at tt), so
    the PI's gain falls with the code, and Cp is 0.25 pF so that its pole (600 kHz) lags less at
    the crossover. The last row is the circuit (fast: 53 and 73 degrees). The margin at slow
    code 15 stays under 45 degrees and is listed in signoff/pending; a tail that falls faster
    with the code (the remaining factor of about 1.7) is the next step. The bench's tones now
    start at 25 kHz over a 40 us window, to shorten the run: 53.0 and 40.0 degrees at slow codes
    0 and 15 (agc_stb, slow, extracted), against 49.9 and 41.4 with the tones from 12.5 kHz.
44. *agc_stb read a 411-degree margin.* With the lowest tone past -180 degrees (fast code 0 in one
    trial), np.angle returns a lead near +180 and the unwrapped phase started a turn high. Fix: the
    unwrapped phase starts at or under +90 degrees (meas/vsine_meas/stb.py), with a test whose
    lowest tone sits at -191 degrees.
45. *Parallel KLayout runs broke each other.* The planted layout fault was built beside the circuit
    fault, and the kit's PCell library, which writes its preprocessed modules to the temporary
    folder and deletes them, lost a module: the fault's copy kept the old GDS and DRC passed.
    Fix: each make gds gets build/tmp as TMPDIR, removes the GDS first and checks that it was
    written.

46. *A coarser step for the long benches.* To shorten CI, enable_seq, recovery and coil_short ran
    at a 20 ns step limit, and recovery from 50 us events over 160 us. enable_seq at fast code 15
    then stopped with a time step too small at the enable edge (node iref), and recovery at tt
    case 3 had not settled by the end of the run (CI run on a clean clone). Both were taken back:
    10 ns, and recovery over 220 us with its events at 60 us.

47. *The amplitude loop's resolution over mismatch.* At the setpoint the detector's common
    sources moved about 7 mV from zero amplitude (a third of COIL at sac, 67 mV), so 1 mV of
    offset moved the amplitude 7.9%. The OTA's mirrors (2u/4u and 4u/4u, in weak inversion, so
    referred to its input one to one) and its 10u/2u pairs gave about 2.5 mV together (1 sigma).
    The agc_set bench (the AGC alone in a loop with a plant of the core, benches/agc_set.sp)
    gave 141 to 278 mV over the 8 samples at tt (schematic), as the osc bench had shown on the
    whole oscillator (153 to 313 mV and three samples that did not settle). The runs, each
    agc_set at tt over the 8 samples and both codes:

    | Change | Setpoint over the samples | Other effect |
    |---|---|---|
    | none | 141 to 278 mV | |
    | OTA pairs 20u/4u, mirrors 1u/40u | 142 to 210 mV | |
    | and attenuator 2/3, taps doubled, detector tails twice the area, OTA tails cut 2.87 times | 188 to 209 mV | HD2 of i3 2.0% (osc, tt, code 0, extracted): the mirrors' poles fell near f0, so the f0 of the two detector halves no longer cancelled (9.8 mV at f0 on vint) |
    | OTA as before, attenuator 2/3, PI 370 kohm, 28.7 pF, 0.72 pF | 177 to 230 mV | |
    | and OTA pairs 20u/4u | 175 to 210 mV | |
    | and mirrors 1u/8u instead | 182 to 220 mV | |
    | both | 177 to 203 mV | |
    | the circuit, with items 48 and 49 | 183.2 to 208.5 mV | agc_set in the CI run |

    Fix: the attenuator passes two thirds of COIL (4 pF and 2 pF, the same 1.33 pF on COIL), so 1
    mV moves the amplitude 2.8%. The detector's law holds at that swing: a replica with +-v has
    the mean of a sine of peak v/0.354 at small and v/0.318 at large signals, and over n U_T from
    27 to 46 mV the amplitude moves under 2%. The OTA's pairs are 20u/4u and its mirrors 1u/8u
    (strong inversion, poles near 8 MHz), and the detector and replica tails have twice the
    area. The detector's gain rose 2.87 times, and the PI takes it back with Rz 370 kohm, Cint
    28.7 pF (the same zero) and Cp 0.72 pF. Detector pairs of four times the area (40u/2u) did
    not narrow the spread and slowed the common sources at code 15, so they stayed at 20u/1u.
48. *Loop gain at code 15 and ripple at code 0 after item 47.* With the OTA's tails at 0.068
    I4TAIL the margins were 63 / 56 / 41 / 31 degrees (agc_stb at tt code 0 / slow code 0 / tt code
    15 / slow code 15, extracted), and the IB4 ripple at slow code 0 1.35% (osc). Fix: a fixed
    PTAT share (0.62 uA, XMF1) is taken from the OTA's bias, so its tails fall 3.3 times from
    code 0 to code 15 instead of 1.75 times, and the detector filters are 200 kohm with 1.3 pF
    (610 kHz): 61 / 51 / 52 / 36 degrees, ripple 0.91% at slow code 0 (agc_stb and osc,
    extracted). Two further runs at slow (agc_stb and osc, extracted): Cp 0.36 pF gave 50.5 and
    41.8 degrees at codes 0 and 15 with the ripple at 1.49%; a share of 0.45 uA (tails falling
    less) gave 26.9 degrees at code 15. The circuit keeps Cp 0.72 pF and 0.62 uA, and the margin
    at slow code 15 stays listed. The 3.3:1 fall of the tails does not cancel the envelope's
    growth with f0: on the rppd loop of item 65 (attempt 1, agc_stb, extracted) the crossover at
    code 15 is 1.52 times that at code 0 at slow, 1.07 at tt and 0.93 at fast.
49. *A slow tail after the start-up and after a coil short.* With Cint at 28.7 pF (zero at 10.6
    us) the coil came out of the start-up overshoot on the PI's slow doublet: 36.1 us to settle at
    tt code 15 (osc, extracted), 50.6 us for one mismatch sample at code 15, and the coil_short
    bench at slow code 0 still drifted 1.6% at its end (osc_ok 0). Fix: Cint 14.3 pF (zero at 5.3
    us): t90 26.5 and 27.4 us for those two runs, and coil_short at slow code 0 settles in 21.7
    us. The margins become 52.3 / 46.0 / 46.2 / 32.9 degrees at tt code 0 / slow code 0 / tt code
    15 / slow code 15, and 47.1 / 54.5 at fast (agc_stb, extracted).
50. *A section's DC offset hid a steady oscillation from the measurement.* One mismatch sample at
    code 15 carries i3 at -0.28 uA DC with a swing of 0.26 uA, so i3 never crossed zero and
    meas/osc_post.py found 82 cycles and no steady record. Fix: i3's cycles are cut at its own
    mean over the record's second half, with a test whose i3 sits 300 nA below zero; the sample
    then measures 3.447 MHz, THD 0.48% and 183 mV (osc, tt, extracted, Cint 28.7 pF).
51. *A time step too small in enable_seq.* With Cint 14.3 pF, enable_seq at tt code 15 stopped at
    16.4 us with a time step too small at node iref (CI run on a clean clone); 50 iterations a
    time point (itl4) stopped at the same time. Fix: 10 pF at the bench's IREF pin, a pad and
    its trace, in place of 1 pF: t90 42.6 us (enable_seq, tt, code 15, extracted). A 5 ns step
    limit also ran through (t90 42.4 us) but took about 1.5 times as long.

## CI time, the sequence bench and the behavioural model

52. *CI took twice its 30 minutes.* `.ci/run` on a clean clone took 59 min 46 s (README, CI
    time, commit 59f2193), and nearly all of it was whole-oscillator transients: the osc bench at
    22 runs (3 corners x 2 codes and 8 mismatch samples x 2 codes at tt), recovery at 12 runs of
    220 us, enable_seq and coil_short at 6 runs each, agc_stb at 6. A profile of `signoff run
    signoff/vsine.toml` on 8 cores showed one pool for all benches (a bench starts as soon as a
    core is free), 175 s for an osc run at code 0 and 280 to 340 s at code 15 (120 us at a 10
    ns step: the step limit, not the truncation error, sets the step at code 0). The changes:
    - KLU as the linear solver: the osc bench at tt, 60 us, gave the same f, THD and t90 within
      0.1% in 85% (code 0) and 89% (code 15) of the time. A 20 ns step limit saved 37% at code 0
      but moved THD at code 15 from 0.483 to 0.512% (same runs), so the step stays at 10 ns.
    - One sequence bench (benches/sequence.sp) in place of enable_seq, recovery and coil_short:
      the events follow one another in three runs a corner, each from the steady state the one
      before leaves, and meas/sequence_post.py measures each segment as an osc run (710 us of
      simulated time a corner where the three benches took 1500 us; the coil short at code 0
      only, as the specification's row asks it at every corner).
    - The osc bench ends 105 us after the release at code 0 and 80 us at code 15 (5 us
      standby); at tt the frequency had settled to 0.01% and the coil amplitude to 0.1% by 60 us
      at code 0 (osc, tt, extracted, 120 us run). The headroom bench ends at 110 us at code 0
      and stays at 250 us at code 15 (the schematic core at slow settles late), and agc_set at
      140 us.
    - The model bench's transistor runs are 20 us with a kick at the release, side by side.
    The result: 38 min 17 s, 40 min 0 s and 41 min 20 s on a clean clone (README, CI time),
    still over 30; the rest is the osc bench's 22 locked runs, the 9 sequence runs and the model's 48.
    - The three configurations run side by side (Makefile, `signoff`), so that the long runs of
      one fill the others' tails.
53. *A release right after a large excursion of COIL does not restart.* In the first form of the
    sequence bench the release case (C1 held 0.5 V off VCM in standby) came after the circuit had
    run: OSC_EN low for 5 us with C1 forced, then the release. The oscillation died within about
    15 us of the release and regrew from the simulator's residue (i3 from 0.1 nA, about 2% a
    cycle), with no steady coil by the end of the 75 us segment (sequence, tt, run 2, extracted).
    Scratch runs of the osc deck at tt code 15 (extracted): a 5 us standby alone restarts at
    once; a 20 us standby with C1 forced in its last 5 us does not (no coil by 70 us after the
    release). The same happened with COIL pinned at VCM at t = 0 while C1 was forced (sequence,
    slow, run 3, first form: the buffer slewed COIL by 1.4 V before the release). In each failing
    case COIL moved by about 1 V in the 5 us before the release, where the original recovery
    bench started from the operating point with the forcing in place. Cause, from the AGC's nodes
    in the scratch run with the 20 us standby: at the release the level comparator already
    reads above 0.6 of the setpoint and the detector's P half (dpf) sits 0.23 V under its rest
    value, so the run latch sets at once and vint rises by 0.1 V (IB4 down) with no coil; dpf is
    back at rest about 40 us later. The detector's input is AC-coupled (4 pF, 2 Mohm: 12 us) and
    its reset ends with standby, while COIL is still 0.9 V off VCM and settling; the ready
    window had dropped (tf low from 66 us) but no longer gates the enable once set. The bench's
    release case starts again from the standby operating point (run 3), and a release during an
    excursion of COIL stands open (below): the next step is to hold the detector's reset and
    the PI until the ready window holds again.

54. *The model's frequency at the low codes.* models/vsine.va takes every parameter from block
    decks at the corner (meas/model_bench.py): IB(code) and I4TAIL(code) from the bias cell, the
    X laws of a section and of the gain stage from DC sweeps of replicas (RX and a shape between
    the weak-inversion sinh and a straight line), C1 and R1 from a replica tank, the excess phase
    from the core's opened loop (the extracted core, Tian's injection, the critical IB4 in two
    passes) as a first-order lag on each section's X current and one on the gain stage's, and the
    amplitude loop from the AGC's operating points and its passives. Against the whole oscillator
    shortened to 20 us with a kick at the release (its frequency over 12 to 20 us is within 0.15%
    of the osc bench's steady value at tt, codes 0 and 15), the error at tt was:

    | Attempt | Model | Largest error (tt) | code 0 / code 15 |
    |---|---|---|---|
    | 1 | fixed lags, fitted at the loop's 360-degree frequency | 6.19% (code 1) | +5.30 / +0.66% |
    | 2 | each class-AB half through its mirror's pole, which moves with its own current | 5.95% (code 1) | +4.88 / +0.52% |
    | 3 | and VCM from its own cell in the loop deck (the X terminals, C1..C3 and R1 return there) | 5.31% (code 1) | +4.23 / -0.29% |

    The model lands on the opened loop's f360 within 0.3% at every code; the transistors run up
    to 5.8% below it at codes 0 to 3 and within 0.7% above code 5. The osc bench at tt code 0
    shows why: during the start-up, with IB4 above the critical value and the coil at 180 to 375
    mV, the oscillation runs at 1.058 to 1.065 MHz, above f360 (1.037); once the amplitude loop
    has taken IB4 down to its running value it settles at 0.986 MHz (osc, tt, extracted). The
    sections at code 0 carry X currents of about 1.1 times 2 IB, and the excess phase they add
    at that swing is not in an AC measurement of the loop. Two scratch runs of the shortened
    transistor deck at tt code 1 set the scale of the other couplings: VCM held by an ideal
    source moves f by +0.8% (1.2227 against 1.2126 MHz; COIL puts 0.5 mV of f0 on VCM, osc at
    tt), and R_L at 560 kohm in place of 360 (a smaller core swing at the same coil amplitude)
    moves it by -3.1% at code 0 (osc, tt, sample 6). The row model_agreement stays open
    with attempt 3's figure; the next step is a describing-function bench of one section (a
    sine of the running amplitude into a replica, the phase of the fundamental) in place of the
    AC fit at the low codes.

55. *THD over mismatch at code 0.* One sample (6) gives 2.31% at code 0, nearly all HD2 (osc, tt,
    extracted, CI run on 59f2193), against 0.69% of HD2 at nominal; its i3 sits at -23 nA DC
    against -52 nA at nominal, so the DC offset of i3 is not the cause. A class-AB section whose
    two halves' mirrors differ by a fraction d puts d times the even part of its output, IB
    cosh(u), into zp; at code 0 the first section's X current swings about 1.1 times 2 IB, so
    that even part is large, and HD2 falls with the swing. Three attempts (osc, tt, extracted):
    1. the amplitude loop's resolution (items 47 to 49) took the spread of the coil amplitude
       from 153..313 mV to 174..223 mV, but left sample 6 at 2.31%;
    2. R_L 470 kohm in place of 360 (a smaller core swing at the same coil amplitude): 2.02% for
       sample 6, and the frequency 1.9% lower (0.9637 against 0.9824 MHz at code 0);
    3. R_L 560 kohm with C1..C3 at 53.9 um (4.36 pF) to win the frequency back: every code-0
       sample at 0.31 to 1.76% (sample 6 1.76%), the corners in range (2.903 MHz at slow code
       15, 1.202 at fast code 0, osc, extracted); but sample 1 at code 15 never started: its
       core offset puts COIL 371 mV under VCM in standby (R_L times about 0.66 uA at zp4), out
       of the ready window (VCM +- 150 mV), so the internal enable never rose.
    The circuit keeps R_L 360 kohm; the row stays open at 2.31%. The next step is the offset at
    zp4 and the ready window together (a window referred to BUF_IN's own standby level, or a
    DC path that takes zp4's offset off R_L), then R_L 560 kohm.

56. *The release case at tt did not restart.* In the CI run on a clean clone of 0273315 the
    sequence bench's run 3 (standby from the operating point with C1 held 0.5 V off VCM, release
    at 5 us) oscillated at slow and fast but not at tt: COIL stepped by 0.14 V as the core came
    back from its forced state, the detector read the step through its AC coupling as amplitude
    (item 53), and the oscillation died and regrew only from the simulator's residue (i3 under 4
    nA peak to peak at 100 us). Fix: Rh 0.5 Mohm in place of 2 Mohm, so the detector's input
    settles in 3 us (its corner, 53 kHz, stays far under f0): t90 42.1 us at tt (sequence, tt,
    run 3, extracted). It costs the amplitude loop 1.1 degrees at slow code 0 (44.8 against 45.9,
    agc_stb, slow, extracted) and moves THD at tt code 0 from 0.774 to 0.727% (osc, tt,
    extracted). The same run also stopped at tt run 2 with a time step too small at node iref
    (103 us, after the integrator's forcing); with 100 pF at the bench's IREF pin it stopped at
    22 us instead, and with the forcing as a conductance ramped over 50 ns at 102.8 us. With
    Sparse 1.3 in place of KLU for this bench (10 pF at the pin) run 2 at tt ran through: t90
    42.4, 28.5 and 14.9 us for the power-up, the forcing and the code step (sequence, tt).
    In the next CI run on a clean clone (f82aac0) the release case failed at slow instead: COIL
    stepped by 0.66 V after the release, the oscillation died within 15 us and regrew only at
    75 us, unsettled at 105 us (sequence, slow, run 3, extracted; 56.6 us with Rh 2 Mohm). Both
    corners show one weakness: a release while COIL moves is read as amplitude. The rows stay
    open; the fix is to hold the detector's reset and the PI until COIL is back near VCM. The
    same run stopped one agc_set sample (tt, code 15, sample 6) with a time step too small at
    node iagc under KLU; agc_set runs on Sparse 1.3 (all 16 samples then settle, 182.6 to 207.3
    mV, agc_set, tt, schematic).

57. *A hold of the amplitude loop after the release, tried and taken out.* Scratch runs of the
    release case (sequence, slow, run 3, extracted, internal nodes saved) showed the cause of
    items 53 and 56 in full. In standby with C1 held off VCM the buffer sits at 2.97 V, 1.4 V
    above VCM. At the release COIL falls to VCM within 0.5 us and then settles over about 15 us
    while the buffer recharges C_DC, so the detector's input steps by 0.84 V, the comparator sets
    the run latch at once and the PI takes IB4 under the critical value. The release's kick (i3
    at 275 nA peak to peak 1 us after it) has died by 8 us, and the oscillation regrows only from
    the simulator's residue. The fix tried held the detector's reset and the run latch (so the
    PI stays at its preset) after the release until COIL had been inside the ready window for 5
    us: reb = not (oei and (inwin or run)), inwin being the ready cell's window filter. It
    restarted the release case at every corner (t90 57.1, 33.0 and 32.9 us at slow, tt and fast,
    sequence, run 3, extracted) and kept the other events. Two other forms were run first:
    - The detector reset and the PI at its preset whenever COIL is outside the window: after
      the coil short at slow, the ringing of C_DC with the coil (about 1.2 V at 107 kHz) took
      COIL out of the window, the PI restarted from its preset and the amplitude crept by 1.4%
      over the last 32 cycles (short_osc_ok 0, sequence, slow, extracted).
    - The detector reset and the PI frozen (the OTA's tails opened) whenever COIL is outside the
      window: after the same short the coil stayed at 1.15 V with COIL's mean outside the window,
      so the loop stayed frozen (short_coil_mv 1151, sequence, slow). A series switch in the
      OTA's tails also stopped the release case at tt with a time step too small as it closed.
    The CI run on a clean clone of 677e642 then failed on mismatch: at tt code 15, sample 1
    holds COIL 250 mV under VCM in standby, outside the window of +-150 mV, so the hold never
    ended, the PI stayed at its preset and the coil ran at 621 mV (coil_amplitude_mismatch,
    osc, tt, sample 1, extracted). The hold is taken out again, and the release rows are open.
    The same run shows a weakness of the ready window itself: COIL's standby offset over the 8
    samples spreads from -250 to +88 mV at code 15 and from -108 to +88 mV at code 0 (osc, tt,
    before the release, extracted), so a part like sample 1 would never set rdy after a
    power-up. The osc bench starts from an operating point with rdy already set, which hid it:
    without the hold the loop regulates that sample (the 8 samples at code 15 gave 173.6 to 222.6
    mV in the CI run on f1c938e). The next step is a ready test that
    asks whether COIL has settled (COIL against a slow copy of itself) rather than whether it is
    near VCM, and the same test for the hold after the release; the reviewer's cases N6 to N10
    of doc/design_review.rst were written on the hold.

58. *A time step too small at the logic's edges.* While item 57 was built, runs of the sequence
    bench stopped with "timestep too small" (ngspice names the first node of its list that has
    not converged, iref) where a latch flips: the ready latch as its timer crosses the inverter's
    threshold (slow, run 2, 25.6 us), the run latch as reb falls (tt, run 3, 10.6 us), and at
    fast, run 1 (11.4 us). Each ran through with any small change: KLU in place of Sparse 1.3,
    100 pF at the IREF pin, abstol 10 pA, or a few femtofarads on the logic nodes. The schematic
    cells had no wire load on their logic nodes, so a flipping latch saw only its devices'
    capacitance. Estimated wire loads (2 fF on each logic node of vsine_agc's latch and
    comparator and of vsine_ready, 5 fF on rdy, 2 and 5 fF on oen and oei) are now part of the
    schematics. On the circuit without the hold, KLU still stopped run 2 at tt 1.8 us after the
    integrator's forcing (as before item 56) and run 4 at slow 0.5 us after its code step, where
    Sparse 1.3 ran both through at every corner, and Sparse had stopped run 3 at tt. The bench
    therefore sets the solver by its run number: Sparse 1.3 for runs 2 and 4, KLU for runs 1
    and 3. Each of the twelve runs went through with its solver (sequence, slow, tt and fast,
    extracted). Such a choice holds for the netlists it was run on; a change of any cell can
    move the failure, so it is run again with each change.

59. *The sequence bench in four runs.* The three runs of item 52 (330, 275 and 105 us) put the
    longest transient on the critical path of CI: run 2 at fast (275 us) did not finish within
    the sign-off's 30 minutes with nine runs sharing 8 cores (sequence, fast). The events are now spread over four runs of 160 to
    215 us at each corner (benches/sequence.sp): the power-up at code 0 with the coil short, the
    power-up at code 15 with the integrator's forcing, the release with C1 off VCM followed by the
    code step down, and a plain release at code 0 followed by the code step up. Each segment keeps
    the 32 cycles that the post script measures after the recovery. A first cut with 60 and 80
    us after the code steps left the amplitude moving by 2 to 14% over the last 32 cycles
    (step_up_osc_ok and step_down_osc_ok 0 at slow and tt), so the step up keeps 90 us and the
    step down 105 us. Simulated time is 740 us a corner (710 before); what shrinks is the
    longest run. The headroom bench runs 110 us at code 15 where it settles (tt and fast; the
    same margins as at 250 us, headroom, schematic) and 250 us at the cold corner only. The CI
    run on a clean clone of 3a27a6f took 38 min 47 s (41 min 20 s on f1c938e): its user time,
    279 core-minutes on 8 cores, sets a floor of 35 minutes, and the sequence runs, started
    after the osc bench's 22, still end last (at 36 to 38 minutes).
    At slow the release of run 3 is not steady when the code steps down at 90 us (its amplitude
    still drifts 1.05% over its last 32 cycles), so that step starts from a settling state; its
    own segment settles (step_down t90 16.8 us, sequence, slow, run 3, CI run on 3a27a6f).
    release_bursts passes there (0.986) because the segment has no bursts, only a slow drift;
    release_function and release_time carry the miss.

60. *The model's transistor runs as a staircase of codes.* To make the 20 us transistor runs of
    the model bench steady, a cut ran the codes as two staircases (0 to 7 and 8 to 15, each code
    held 10 us after a 45 us start, its frequency over the last 7 us). A one-LSB step kicks the
    oscillation: the coil swung by about 1 V, its amplitude fell to 100 mV and took 8 us to
    recover, and the frequency followed the amplitude (1.125 to 1.220 MHz over the 10 us of code
    1), so the drift check refused every hold (model, tt, extracted). The staircase was dropped;
    the bench keeps one 20 us run for each code. The frequency's steadiness check is now a trend
    (a straight line through the periods may move by 0.5% over the span, and no period may lie
    10% off the mean) in place of every period within 1% of the mean: the planted DAC fault's
    model at slow still rings slowly at code 0 (periods up to 1.1% off their mean over the last
    20 us of 200) and holds a steady 2.6% modulation of its period at 0.3 MHz at code 15, which
    the first check refused, so the fault gave no figure and was not caught (CI run on
    1aa6126). With the trend check it gives 1.872 MHz at code 0 and fails its row
    (model_range, slow, planted fault).

61. *A ready test on whether COIL has settled, and the hold after the release on it.* The ready
    window of item 57 (COIL within VCM +-150 mV) asked the wrong question: COIL's standby level is
    VCM plus the core's DC offset through R_L, which spreads 250 mV over mismatch. vsine_ready now
    asks whether COIL has stopped moving: COIL filtered (cf) against a slower copy of itself (cs),
    by two comparators whose input pairs have a 4:1 width ratio in weak inversion, so that their
    thresholds are +-n U_T ln 4 (about 45 mV at 27 C) wherever COIL sits, and inside a wide
    window of VCM +-0.5 V, which keeps rdy low while C_DC charges at a power-up and the settled
    test's pairs have no headroom. The window's taps moved from +-150 to +-500 mV. The amplitude
    loop's hold after the release (item 57) is back on this test: after every release the
    detector stays reset and the PI at its preset for the hold timer's 5 us, and if COIL was not
    settled when the internal enable rose (a D latch, sh, follows the test in standby), until COIL
    has been settled for 3 us. A fresh reviewer's five cases on the plan are N11 to N15 of
    doc/design_review.rst. Cuts on the way, each in scratch runs of the sequence bench's release
    (slow, run 3, extracted) or of the ready cell alone on COIL waveforms recorded from it:
    - cs 8 us behind cf in a series ladder: the ladder's slowest mode is its Elmore sum (about
      11 us, 12 at -40 C), so after the release the test waited 55 us and the hold ended at 60
      us; the oscillation, whose preset at slow code 15 lies under the critical IB4, was not
      steady by the code step at 90 us (release_osc_ok 0). cf and cs now hang side by side on a
      first section, with 1.2 and 2.4 Mohm of rhigh behind it, and the filter tf is 3 us (was
      5): the hold ended 26 us after the release, and the release is steady (t90 56.2 us,
      sequence, slow, run 3, extracted). rhigh is 1.45 times its typical value at the slow
      corner (-40 C, wcs) and 0.6 times at the fast one, so every time constant of the cell
      moves by 2.4 times over the corners.
    - cs tied to cf by a transmission gate while cf is outside the wide window, so that after a
      large step the slow copy starts from the window's edge: with the gate alone the operating
      point of the release case did not converge at slow (COIL held at 2.97 V); 0.12 Mohm in
      series with the gate converged.
    - The hold ending on the settled test after every release, and the start-up: with it the
      start-up at slow code 15 took 39.3 us (40 allowed; 34.7 us before; osc, slow,
      extracted). A D latch (sh) that keeps the hold at the timer's 5 us after a release from a
      settled standby did not change it: the test stayed set through that release and the
      timer ended the hold at 13 us in both. The cause was the ready filter's first section
      (0.12 Mohm into 10 pF to vcm): COIL's current through it returns into vcm, which C1..C3,
      R1 and R_L share, and the oscillation grew from a smaller seed (4 mV against 8 mV at 19
      us). With 0.49 Mohm and 2.4 pF the start-up is 35.0 us, with the 10 pF to avss 34.0 us
      (scratch runs of osc, slow, code 15, extracted); the cell keeps the first, since a cap to
      avss had stopped the operating point before. The D latch stays: a release from a settled
      standby is held by the timer alone, whatever the release does to COIL's mean.
    - At fast the code step up kills the oscillation, which restarts some 50 us later (step_up
      t90 71.3 us in the CI run on 3a27a6f); with these cells the restart came 5 us later and
      the segment, which ended 90 us after the step, left fewer than 32 steady cycles
      (step_up_osc_ok 0, sequence, fast, run 4). A segment shorter than the row's 100 us
      cannot show a recovery near the limit, so run 4 now ends 115 us after the step: t90 79.3
      us (sequence, fast, run 4, extracted).
    - A nodeset of the ready latch in the sequence bench's run 3 no longer held at slow (the
      operating point found rdy low, as the settled test is not met with C1 held off VCM); the
      bench holds rdy through the operating point with a switch instead.
    The ready bench (benches/ready.sp, new) powers up in standby with C_DC empty and prints the
    time from BIAS_EN to rdy over the 8 mismatch samples at code 15 (the sequence bench's
    power-up covers the corners): 16.1 to 18.1 us at tt over the samples, including the one
    whose COIL sits 240 mV under VCM (ready, tt, extracted; 253 mV in the CI run on 49881ef).
    The settled test's slope threshold, from the ready cell alone with COIL ramps (scratch runs,
    schematic, the final sizes): a ramp trips it above 30 to 40 mV/us at tt, 15 to 20 at slow
    (-40 C, wcs) and only above 70 at fast, where the wide window acts first; the 3 us filter
    and COIL's own settling after a release do the rest. A 600 mV sine at 0.8 MHz on COIL (the
    swing a long hold could reach at the low code) does not trip it at tt, slow or fast
    (scratch runs of the ready cell alone, typical passives). With a step of at most 0.1 or 0.2 us one sample or another stopped with a
    time step too small as the ready latch set (as in item 58; samples 7 and 3, on KLU and on
    Sparse 1.3 alike); with at most 50 ns both ran through on KLU.

62. *Time-outs in CI.* The CI run on a clean clone of 1fca1b4 was stopped after 50 minutes, red:
    the headroom bench's 250 us run at slow code 15 (vsine_blocks) had not finished within the
    sign-off's 30 minutes a run, and the sequence runs, started 24 to 30 minutes in, were near
    it. The three configurations run side by side, and at the peak some 40 simulations shared
    the 8 cores (the osc bench's runs took 22 to 30 minutes each against about 3 alone). A
    scratch run of the osc bench's first 12 us at slow code 15 took 220 s with these cells
    against 207 s with those of 6cc62ec on the same loaded machine, so the cells cost about 6%
    more a step, and the ready bench (9 runs) and the longer run 4 of the sequence bench add
    about 8% of work. vsine.toml and vsine_blocks.toml now set patience = 2 (60 minutes a run);
    no row or limit changes, and a run that does not end in that time still fails.

63. *The CI run on 49881ef, red.* `.ci/run` on a clean clone of 49881ef with an empty HOME took
    70 min 32 s (make check 4232 s, exit 2). vsine_core: SIGNOFF PASS. vsine: SIGNOFF OPEN, 40
    of 43 items. The release with C1 off VCM now restarts at every corner (release_t90_us 35.9,
    54.2 and 22.8 us at tt, slow and fast), the ready bench meets its row over the 8 samples
    (16.1 to 18.2 us, the sample whose COIL sits 253 mV under VCM included) and THD over
    mismatch is met (at most 2.00%, tt code 0 sample 6; sequence, ready and osc, extracted).
    vsine_blocks: SIGNOFF FAIL on agc_setpoint_mismatch, whose bench stopped with a time step
    too small as the hold ended in one sample (tt code 0 sample 2, on Sparse 1.3). With KLU
    every run of that bench ends (agc_set, every corner and the 16 samples, schematic), and
    sample 8 at code 0 settles at 164.3 mV (170 to 230 mV): the new devices of the AGC cell move
    the mismatch draws, so this sample's offsets are new; listed in signoff/pending. Three runs
    of the whole oscillator did not find their standby operating point (agc_stb slow code 0,
    the model bench's transistor runs tt code 3 and slow code 2), so agc_stability and
    model_agreement give no figure there. Before this change those runs converged; the new
    nodes of the ready cell (the gate tying cs to cf) and of the AGC (the D latch) are the
    suspects, to be found next with an operating point run of each case. On bada91b (the
    agc_set bench on KLU, pending) `signoff run signoff/vsine_blocks.toml` on a clean clone
    ended SIGNOFF OPEN in 10 min 33 s, every failed row pending; .ci/run was not run again.

64. *Standby operating points and the IREF pin.* Operating-point runs of the decks as signoff
    builds them (build/signoff, rerun by hand with `op`) showed three things. First, ngspice never
    finds the standby point of the whole oscillator by its direct Newton iteration (every node
    NaN after one iteration, on KLU and on Sparse 1.3 alike); it rests on dynamic gmin stepping,
    and where that failed the true gmin stepping, source stepping and the transient op failed
    too, every node NaN. Second, the node that the message names, iref, is only the first
    unknown in the node list: in the model bench's transistor run at tt code 3 with the cells of
    fb87452 (the CI failure at 6.62 us) v(iref) stays at 0.887 V to the last point, the run stops
    as the hold timer's htd rises, and the same deck with only the three IREF lines moved to its
    end runs to 20 us. Third, the stack nodes held by rshunt and leakage alone: lr1 of the run
    latch and lr2 of the ready latch sat at 0.240 V with rshunt 1 Tohm and at 4 mV with 10
    Gohm (op, model bench's osc deck, tt code 3). At 4fe5b5b agc_stb at slow code 0 converged,
    but the model bench's osc deck at slow code 2 did not (op, slow, extracted). Fixes: an NMOS
    to avss at ni5 (gate oeb), ni6 (gate htl) and lr1 (gate reb) in vsine_agc, and at lr1 (gate
    tml), lr2 (gate set) and sn1 (gate tml) in vsine_ready, each on only while its node's series
    device is off; a nodeset of the run latch's standby state (run low, runb high) in the
    benches of the whole oscillator; and one IREF reference in every bench, 10 uA PTAT from 10
    Mohm with 5 pF to ground at the pin (pad, ESD and trace) in place of 1 pF, 10 pF or none.
    The operating point is still found by gmin stepping alone and stays sensitive to small
    changes: with ni6's NMOS at 0.5 um the tt code 3 run stopped at 6.61 us as htd rose (KLU and
    Sparse 1.3 alike), and without it the slow code 2 operating point failed again; at 2 um
    (weak) both run to 20 us (model bench's osc deck, tt code 3 and slow code 2, extracted).
    agc_stb at slow code 0 ran to its end with 45.37 degrees (45.40 before), and the osc bench
    at tt code 15 gave 3.4898 MHz, THD 0.477%, 199.04 mV, t90 26.35 us and 0.777 mA against
    3.4898 MHz, 0.478%, 199.04 mV, 26.39 us and 0.777 mA before (extracted; both runs with ni6's
    NMOS at 0.5 um). The reference diode of vsine_bias (XMN0, 20u/8u, about 67 uS at 10 uA) is a
    low-impedance node and needs no capacitance; the capacitance at the pin only changed the
    numerics.
    The NMOS at ni6 (gate htl) conducted with the stack for a moment as htd rose; it is now gated
    by oeb like the one at ni5, so both conduct only while htd is low. At the release the one at
    ni5 and XMI5 conduct together for an inverter delay, which can pull reb down briefly, but the
    run latch cannot set then (htd is low). A PMOS that precharged ni5 to avdd instead (gate
    osc_en) left ni5 floating 0.29 V over avdd after the release, and the sequence bench's run 1
    at slow stopped with a time step too small as htd rose (29.95 us, on Sparse 1.3 and KLU
    alike); with the NMOS, or with no device at ni5, the same deck ran through (scratch runs,
    slow, extracted).

65. *The amplitude loop on rppd, re-centred, with a preset over the critical IB4.* Rz, both
    detector filters, the attenuator's Rh, the soft release, the hold timer and the ready cell's
    filters and timer were rhigh, whose sheet resistance with its temperature coefficient is 1.45
    times typical at slow and 0.60 times at fast. The PI's zero and the ripple poles moved one way
    and the crossover the other, so the margin ran from 33.2 degrees (slow code 15) to 51.4 (tt
    code 0) in the CI run on 49881ef. Every one of them is now rppd (1.09 and 0.92 times), with
    the loop re-centred: Rz 250 kohm, Cint 32 pF (zero at 8 us), the detector filters 200 kohm
    with 1.74 pF (460 kHz), Cp 1 pF, and the hold timer 2 Mohm with 4 pF (5.5 us at every corner,
    8 us at slow before). The ready cell's filters and timer keep their values in rppd; its
    window bias and the 0.12 Mohm in series with the gate stay rhigh, as they set no time.

    The preset moved from vb to vbp, 50 mV under vb (0.52 I4TAIL at tt against 0.40). At vb it lay
    under the critical IB4 at slow code 15, so the oscillation decayed through the hold and grew
    late from a small seed. The running IB4 lies under the small-signal critical one, because the
    X law of the gain stage is expansive, so the preset has to clear the critical IB4 and not the
    running one. With vbp the preset stands over the running IB4 by 1.12 and 1.13 times at slow
    codes 0 and 15, 1.76 and 1.39 at tt, 1.77 and 1.50 at fast (IB4's gate during the hold
    against its settled value, osc, extracted). At slow the oscillation just holds its seed
    through the hold, and at fast it grows to the zn4 limit: COIL reaches 1.1 V at fast code 15
    and 1.5 V at fast code 0, 5.1 and 6.9 times the setpoint, 5 to 7 us after OSC_EN rises. The
    start-up overshoot budget of 1.3 at the highest f0 (second review, R7) is therefore not kept
    at the start-up. The trade was taken because the zn4 limit bounds the excursion, no run bursts
    (amp_ratio 0.999 or more), and the loop brings COIL back within 36 us at fast code 15, while
    any preset low enough to keep the budget at fast leaves slow code 15 under the critical IB4.
    The soft release was slowed to 1.25 us (2.5 pF), because the higher preset kicked i3 to 1.58
    and 1.84 times its running amplitude at tt and fast code 0 (osc, extracted).

    The gain: the OTA's tails rose from 0.275 to 0.4675 of qd, because with 0.275 the slew of
    vint (the tail over Cint) left the start-up at fast code 15 at 43.8 us. A loop of this kind
    has a slew that the crossover and the zero fix, since gm and the tail scale together in weak
    inversion, so the start-up and the margin trade through the zero.

    The code factor: the phase of the loop at 25 kHz is -138 to -147 degrees at code 0 against
    -104 to -118 at code 15 (attempt 1 below): the envelope's own pole lies lower at code 0. A
    second 16 pF joins Cint at codes 0 to 7 (b3 low), so the zero there is at 12 us. A zero at 16
    us (32 pF) gave code 0 up to 10 degrees more but left its start-up at 44 to 45 us: once the
    proportional path has set IB4 near its running value, the amplitude relaxes at the zero's
    rate (tt code 0: vint within 5 mV of its final value 4 us after the hold, COIL from 520 to 200
    mV over the next 60 us). The capacitor is held at the preset at the upper codes, so a code
    step down shares it with Cint as a partial preset. OTA slices switched by the code, the other
    way to a code factor, would move the crossover and not the lag below it.

    The attempts, each with the six margins at tt code 0 / tt 15 / slow 0 / slow 15 / fast 0 /
    fast 15 (agc_stb, extracted; attempts 1 to 4 with the former injection of five tones at 25
    kHz times powers of 2, the last with the injection of item 67), and the start-up:

    | Attempt | Margins (deg) | t90 at code 0 / 15 (us), and other |
    |---|---|---|
    | 1: rppd, Rz 250 kohm, Cint 32 pF, filters 1.74 pF, Cp 0.72 pF, tails 0.275, preset vb - 50 mV | 50.2 / 59.5 / 43.4 / 54.0 / 53.0 / 68.5 | tt 26.5 / 38.7, slow no steady record / 39.6, fast 25.0 / 43.8; kick 1.58 and 1.84 at tt and fast code 0 |
    | 2: tails 0.4675, Cp 1 pF, soft release 2.5 pF | 51.4 / 53.0 / 44.1 / not run / not run / not run | tt 24.4 / not run, slow 23.2 / 36.1, fast 24.6 / 35.4; ripple 0.88% at slow code 0 |
    | 3: and 32 pF more at codes 0 to 7 | 58.9 / as 2 / 53.8 / as 2 / 64.8 / as 2 | tt 45.1, slow no steady record, fast 44.0 at code 0 |
    | 4: 16 pF more at codes 0 to 7 | not run / as 2 / 50.1 / as 2 / not run / as 2 | tt 35.0, slow 29.2, fast 34.0 at code 0 |
    | 4, soft release 5 pF | not run | tt 37.5, slow 32.7, fast 34.6 at code 0; slow code 15 37.8 |
    | 4, the circuit, new injection | 57.2 / 51.3 / 47.2 / 50.6 / 61.6 / 62.8 | tt 35.0 / 34.2, slow 29.2 / 36.1, fast 34.0 / 35.4 |

    The runs: osc and agc_stb at one corner each, `signoff sim signoff/vsine.toml BENCH --corner C
    --at code=N`, extracted core. The figures of the last row come from the same cells as the
    CI run named in the README, and the README's table holds that run's own figures.

66. *The level comparator and the D latch taken out.* The comparator that was to set the run
    latch at 0.6 of the setpoint never acted: reb fell only once htd was high, and then htl was
    low, so the latch's set input was already high, and while reb was high sac was held at vcm,
    so the comparator read no amplitude. Its path (the 0.6 replica pairs and taps, its tails and
    its gates) drew about 6.4 uA and was removed; the run latch now sets on htd alone. The D latch
    that recorded whether COIL had settled at the release changed no start-up (item 61) and was
    removed too: reb = not (osc_en and ((htd and stl) or run)). The osc bench at tt gave the
    figures of the CI run on 49881ef again (0.986 and 3.490 MHz, t90 21.0 and 26.4 us, IB4 ripple
    0.58% at code 0) with a supply current of 1.030 and 0.777 mA against 1.06 and 0.80 (osc, tt,
    extracted). The model's latch sets on its hold timer alone as well.

67. *The loop-gain injection.* The agc_stb bench injected five tones of 3 mV at 25 kHz times
    powers of 2: every harmonic, sum and difference of two tones fell on another tone, the sum
    peaked at 15 mV (IB4 +-11%), the Fourier window opened 10 us after the injection, and the
    margin was read by linear interpolation over an octave. The bench now injects seven tones of 1
    mV at the odd multiples of 25 kHz (25 to 325 kHz) with spread phases (2.7 mV peak), ramped
    in from 30 to 40 us, with the window at 70 to 110 us; at tt code 15 2 mV a tone read 0.8
    degrees higher than 1 mV. The post (meas/vsine_meas/agc.py) smooths vint and vg alike
    against the detector's ripple at f0 (3.6 mV at tt code 0, 5.7 mV at fast code 0, which had
    corrupted the fit), fits every multiple of 25 kHz up to 650 kHz (the second-order products
    sit on the even multiples), and reads the margin on cubics in log f through four neighbouring
    tones. On the cells before item 65: tt code 0 51.87 degrees (51.4 with the old injection),
    tt code 15 45.06 (46.0), fast code 0 43.83 (44.96), slow code 15 33.42 (33.2); reference runs
    with 13 tones at the odd multiples of 12.5 kHz over 70 to 150 us gave 51.93, 44.75 to 44.89
    and 43.85 (agc_stb, extracted; the reference runs and slow code 15 are scratch runs). The
    tests build the record as the bench does on loops with one or two poles over the crossover,
    and catch a margin 5 degrees off and a swapped sign.

68. *A check run of the whole project on the loop of item 65.* `.ci/run` on a clean clone of
    f4d4116 (empty HOME) ended red in 73 minutes with two kinds of failure. Four runs stopped with
    a time step too small: the osc bench at tt code 15 sample 4 (16.4 us, at the start-up's peak
    with COIL swinging 0.8 V), agc_stb at tt code 0 (14.8 us, as htd rose at the hold's end), the
    sequence bench's run 3 at tt (25.3 us) and the model bench's transistor run at tt code 6. The
    same decks ran through on Sparse 1.3, or on KLU with a time step of at most 5 ns; at most 10
    ns was not enough for the sequence run (scratch reruns of the decks, extracted). The osc,
    agc_stb, sequence and model transistor decks now run with at most 5 ns a step, which took 17%
    more time than the solver's own choice (the osc deck at tt code 15 over 30 us, 140 s against
    120 s). `.ci/run` on a clean clone of afa802d, with that step on KLU, stopped two more runs the
    same way as the hold ended: the osc bench at tt code 0 sample 7 (10.9 us) and the model
    bench's transistor run at tt code 8 (4.9 us). Both ran through on Sparse 1.3 with the same
    step, and so did agc_stb at tt code 0 and the sequence bench's run 3 at tt, while 10 fF on the
    AGC's stack and latch nodes cured only the first (scratch reruns, extracted). The
    configuration now runs on Sparse 1.3, and the sequence bench no longer picks a solver by
    run. The cause in the circuit is not found: the standby operating point itself is reached
    only by gmin stepping (item 64). The other failure was a slow creep at slow code 0: after the start-up's overshoot the
    amplitude undershoots by 3% and creeps back over some 40 us, so the sequence bench's run 1
    (power-up and coil short) and the headroom bench at slow code 0 had no steady record in their
    windows (amplitude drift 2.3% and 1.8%, and 0.64% over five cycles in headroom). Run 1 now
    shorts the coil from 140 to 160 us and ends at 270 us (power_t90_us 53.4 us, short_t90_us
    18.7 us, drift under 0.12%, sequence, slow, run 1, extracted), and the headroom bench runs
    160 us at code 0 below 0 C (margin 52.7 mV, headroom, slow, code 0, schematic). The creep
    comes from the slow corner's loop gain at code 0, about half that at tt (|T| 1.53 against
    3.25 at 25 kHz, agc_stb, extracted), with the PI's zero at 12 us.

69. *Time steps too small, gmin, and the step cap.* `.ci/run` on a clean clone of 858e06a
    (Sparse 1.3, at most 5 ns a step) ended red after 110 minutes. Three runs of the sequence
    bench at tt were stopped by the 60-minute time-out, not by the solver: alone on an idle
    machine run 1 takes 41.5 minutes and run 2 29.4 minutes on Sparse 1.3, 25.0 on KLU. The
    model bench's transistor run at tt code 11 stopped with a time step too small (ngspice then
    prints "incomplete or empty netlist"). The osc deck at tt code 0 spends 75% of its time in the
    device loads (744 MOS and 50 resistors, 11 ms an iteration, 2.9 iterations a time point), and
    the cap doubled its time points: 6171 against 3186 over the first 30 us, 262 s against 135 s.
    Six decks that had stopped in CI runs, rebuilt by hand, stop again at the same instant: the
    osc bench at tt code 15 sample 4 (16.43 us, KLU, no cap), agc_stb at tt code 0 (14.78 us),
    the sequence bench's run 3 at tt (25.30 us), the osc bench at tt code 0 sample 7 (10.87 us,
    KLU, 5 ns cap) and the model bench's transistor runs at tt codes 6 and 8 (4.95 and 4.94 us,
    KLU, no cap). Every one runs through with gmin 1e-11 S in place of ngspice's 1e-12, on KLU
    and with the solver's own step. A plain current source in place of the bench's B source, or
    50 pF at IREF, also let the sample 7 deck through, so a stop follows from small changes of
    the Newton path; gmin is the one change that let every known case through. The stops all
    come during the start-up's excursion: in sample 7 at 10.87 us COIL swings 1.2 V about VCM,
    zp4 stands 0.18 V under AVDD and the buffer's first stage slews (the start-up overshoot,
    open). gmin adds 10 pA a junction at 1 V, under 1e-4 of the smallest bias current (130 nA).
    Over the six osc cases at the corners the figures moved at most 0.1% in f, 0.011 points of
    THD, 0.04 mV and 0.06 us against the runs with the cap (osc, nominal, every corner,
    extracted), in about half the time at code 0. Both configurations of the whole oscillator
    and the blocks now run KLU with gmin 1e-11, and the osc, agc_stb, sequence and model decks
    have no cap on the step.

    `.ci/run` on a clean clone of 1882f93 (these options, empty HOME) took 98 minutes and ended
    red (exit 2). Every run of the whole oscillator, of the sequence bench and of the model
    bench ran to its end, and every sequence row was met (power-up 50.5 to 60.4 us, coil short
    15.5 to 18.7 us, code steps 9.3 to 86.0 us, release 37.4 to 43.7 us). Three failures: the
    buffer bench's operating point at tt found a singular matrix at XMON's internal source node
    with gmin 1e-11 (dynamic and true gmin stepping and source stepping all failed), and the
    bench runs on ngspice's 1e-12 again (72.2, 78.3 and 64.5 degrees at tt, slow and fast,
    `signoff sim signoff/vsine.toml buf_stb`, schematic buffer); the headroom bench at slow code
    15 (250 us) was stopped by the 60-minute time-out with some 50 runs sharing the cores, and now
    has 90 minutes; and thd_mismatch, 2.05% at tt code 0 sample 6 (pending). The model bench gave
    no figure: its transistor runs are not steady at codes 0 to 4 at every corner.

    An amplitude-sensing end of the hold (review B2) was tried in a scratch copy: a comparator of
    the detector's N half against its setpoint replica set the run latch as soon as the
    amplitude passed the setpoint (with stl), and sac was released with OSC_EN rather than at the
    hold's end. At fast code 15 it ended the hold at 9.06 us, 0.7 us before the timer, but COIL
    still reached 1017 mV; at tt code 15 the level and the timer came together (9.79 us) and COIL
    peaked at 826 mV 1.7 us later; at slow code 15 the timer ended the hold while COIL was 7 mV,
    and the overshoot to 491 mV came after it as the integrator wound up (osc, extracted). The
    overshoot is made after the hold, in the 2 to 4 us that the PI needs to take IB4 from the
    preset to under the critical value (the OTA's 130 nA over Rz is only 33 mV at code 15), so
    the change was not kept. A preset near the critical IB4 remains the step to take.

70. *The benches fed IREF 2 to 3% high.* Every bench fed IREF from a 10 uA PTAT source with
    its 10 Mohm between AVDD and IREF, so the pin took (AVDD - V_IREF)/10 Mohm more: about 2.4%
    at tt and 2.8% at slow. The benches now return the 10 Mohm to ground and raise the source
    by its current at the pin's voltage, so the pin takes exactly 10 uA x T/300.15 K. With that
    reference the osc bench at slow gave 2.7987 MHz at code 15 (2.8 MHz needed; 2.844 MHz
    before) and a THD of 2.10% at code 0 (2% allowed; 1.71% before), nearly all HD2 from the
    sections' DC error (osc, slow, extracted). C1..C3 went from 54.7 to 54.0 um (4.49 to 4.37
    pF): slow code 15 then runs at 2.8458 MHz, fast code 0 at 1.2265 MHz, and the THD at slow
    code 0 fell to 1.81% (osc, slow and fast, extracted, with the amplitude loop of item 65).
    The THD is steep in the operating point at slow code 0, so the row holds by 0.2 to 0.35
    points, and the sections' DC error itself is item 72.
    In the check run on b523f5b the osc deck of tt code 0, mismatch sample 7, stopped with a
    time step too small at 10.95 us ("trouble with node iref", which is only the first unknown of
    the node list, item 64), the case of item 69 again. The same deck, run by hand, stops at
    10.9469 us. With the 10 Mohm back on AVDD and the source lowered by its current it runs to its
    end (0.984 MHz, THD 1.27%, 203.2 mV, t90 42.9 us), and every bench now takes that form. Both
    forms deliver exactly 10 uA x T/300.15 K into the pin. Three of the model bench's transistor
    runs at tt (codes 2, 13 and 14) stopped the same way in that run, and agc_stb at tt code 15
    had not finished after 60 minutes, with some 50 runs sharing the cores; it now has 90.

71. *No steady oscillation where slow cold transistors meet fast passives.* At ss MOS with bcs
    passives, 3.0 V and -40 C (signoff/vsine_crossed.toml, corner slow_bcs_cold) the envelope
    of the whole oscillator never settled at code 0: it held at 55 to 90 mV while the
    integrator wound IB4 up to its top, then took off and was cut back, a limit cycle of about
    150 us. Code 15 was still settling at the end of its run (drift -11% over the window; osc,
    extracted). I4TAIL is PTAT, while the critical IB4 follows 1/R1 and CCCII4's moderate
    inversion, so their ratio ran from 1.67 (code 0) and 1.82 (code 15) at this crossing to
    3.27 and 3.29 at ff with wcs passives, 3.6 V and 125 C (core_loop, extracted). The
    steering's top (0.60 I4TAIL) met the critical IB4 at code 0, and the preset (0.52) lay under
    it. Fix, in vsine_agc alone: the steering pair takes 12 of the 20 tail units and the OTA's
    bias 4 (8 and 8 before), so IB4 spans 0.2 to 0.8 I4TAIL, 1.33 and 1.45 times the critical
    IB4 at the crossing. The qd chain is rescaled, so the OTA's tails stay within 1 to 5% of
    their values. 12 kohm of rppd in each source of the pair holds its gain near balance, where
    the cold corners run, and the preset moved to 23 mV under vb (about 0.55 I4TAIL). At the
    crossing both codes now settle: reach90 6.5 and 10.8 us, 181 mV, t90 38.0 and 25.3 us, but
    the THD at code 0 is 2.36% (HD2, item 72) and the IB4 ripple 1.03% there (osc, slow_bcs_cold,
    extracted, with C1..C3 of item 70). At slow code 0 with both changes: THD 1.65%, ripple
    0.96%, t90 32.1 us. With C1..C3 still at 54.7 um: tt code 0 t90 37.3 us (35.0 before) and THD
    0.62%, fast code 0 / 15 t90 35.2 / 36.6 us (osc, extracted). The amplitude loop's margin at tt, 3.0 V, -40 C, code 0 read 43.1 degrees
    before (50.2 kHz) and 48.4 after (57.6 kHz); slow codes 0 and 15 read 48.7 and 48.3 degrees
    (agc_stb, extracted). At the other end, ff with wcs passives, 3.6 V and 125 C, the preset
    stands about 1.8 times over the critical IB4, and the start-up misses its 40 us there before
    and after the change: t90 49.5 / 49.4 us at codes 0 / 15 before, 52.3 us at code 15 after,
    and code 0 not settled within 1% at 110 us (drift -1.006%; osc, crossings, extracted). The
    model's steering law now takes its scale through the preset point (nst), because the pair's
    source resistors flatten the law that ids/gm described.

72. *The sections' DC error at cold.* A DC operating point of the schematic core with the loop
    closed and IB4 forced to 1.5 uA (slow, code 0, a scratch deck) gives -66 nA in i3, against
    -64 nA of DC under a 102 nA sine in the transient. i3 follows (E + ezn4 - A dib4)/(1 + A)
    with A = R1/RX4, about 5. CCCII4's IB sink XMB1 (32u/2u) sits at 0.15 V of V_DS under M2
    (V_DSsat 0.09 V) and carries 1394 nA against XMB4's 1513 nA, because of channel-length
    modulation against its diode at 0.68 V, so dib4 is +120 nA into y4, 7 to 8% of IB4 at every
    corner. CCCII4's xmn5 at 0.195 V under the limit cascode runs 12.5% under its diode (ezn4
    +174 nA), and the three sections' own XMB1 add 8.3 nA each (E +24 nA). The sections' X
    currents carry -82, -74 and -66 nA. HD2 does not follow the DC alone: by the HD2 phasors of
    the runs it is least near -16 nA of i3 at slow, with about 1.1% left, and near -33 nA at
    tt. The cccii4 bench had carried 24u/6u IB sources since the core took 32u/2u, so its
    balance row read 51 nA; on the core's sizes it reads 63.7 to 162.2 nA at every corner and
    code (60 allowed, cccii4, schematic). Four attempts, each a width parameter wsn for XMB1
    (sections at 2u), osc on the extracted core:
    1. wsn 34u in CCCII4: slow code 0 1.72%, but tt code 0 0.99% (0.51% before) and slow code
       15 2.7942 MHz (C1..C3 at 54.7 um, the loop of item 65).
    2. wsn 34.4u, CCCII4's XMP7 7.4u and the sections' XMB1 2.06u: slow code 0 1.61%, but t90
       57.6 us and amp_ratio 0.933 there.
    3. wsn 33.1u in CCCII4 alone (about -20 nA in i3): THD 1.16 / 0.47 / 0.52% at slow / tt /
       fast code 0 and 0.49 / 0.50 / 0.51% at code 15, DRC, LVS, extraction and the own rules
       clean; but over mismatch at tt code 0, sample 1 never started on the loop of item 65 (the
       integrator still ramping at 110 us; it starts on the unchanged circuit).
    4. attempt 3 with the loop of item 71 and C1..C3 of item 70: slow code 0 1.08% with the
       IB4 ripple at 0.996%, sample 1 now starts (tt code 0: THD 0.38% nominal and 0.45 to
       1.76% over the 8 samples, t90 31.4 to 39.8 us), but at slow_bcs_cold code 0 the envelope
       rings longer and still drifts 2.95% over the window at 110 us (osc_ok 0, the row of item
       71 lost). At 32.5u it still drifts 1.87% there (0.90% without the trim).
    None is kept: the crossing's steady oscillation outweighs the THD, and the THD rows hold
    without the trim at the corners (slow code 0 1.65%, item 71). The next step is CCCII4's two
    errors together at a trim that keeps the amplitude loop's damping at the crossing.

73. *A mismatch deck stopped on gmin 1e-11.* `.ci/run` on a clean clone of ce6de18 ended red
    after 97 minutes (exit 2), and `signoff run signoff/vsine.toml` on a clean clone of the same
    commit showed its one cause: the osc deck of tt code 15, mismatch sample 6, stopped with a
    time step too small at 12.653 us ("trouble with node iref"), so code_range_high_mismatch,
    thd_mismatch and coil_amplitude_mismatch had no figure there. It stopped in the start-up's
    excursion, with COIL at 2.4 V (0.83 V peak on the coil) and i3 about eight times its running
    amplitude. Run alone, the deck stops at the same instant again. It also stops with a plain
    10 uA source and no resistor at IREF, or with the 10 Mohm's current cancelled by a linear
    controlled source (12.94 us), with trap in place of gear (13.13 us), and with 100 in place of
    ngspice's 10 transient iterations a point (itl4; 12.653 us). It runs through with gmin
    1e-12, with Sparse 1.3 in place of KLU, or with reltol 1e-3. The osc bench now sets ngspice's
    own gmin (1e-12 S) in its deck. The other benches keep the configuration's 1e-11, which let
    their runs through in both check runs, but for the model bench's shortened transistor runs at
    tt (codes 2, 13 and 14 on b523f5b, code 12 on ce6de18; model_agreement, listed). With it, `signoff sim signoff/vsine.toml osc --samples 8`
    ran all 22 decks to their end: sample 6 at code 15 gives 3.493 MHz, THD 0.41%, 181.0 mV and
    t90 39.6 us. Against the runs on 1e-11, no figure moved by more than 0.0001 MHz, 0.002 points
    of THD, 0.03 mV or 0.05 us. Both decks of the crossed corner
    (`signoff sim signoff/vsine_crossed.toml osc`) run through with the same figures: THD 2.356 /
    0.537%, reach90 6.5 / 10.8 us (extracted). Like item 69's gmin, this is a change in the
    Newton path and not a cure. The stops all come in the start-up's excursion (startup-overshoot,
    open). `.ci/run` on a clean clone of bea73ea with an empty HOME then ended green (exit 0,
    `make check` 81 minutes): every osc deck ran to its end, and of the model bench's transistor
    runs only code 12 at tt stopped again (listed).

## Open (listed in signoff/pending)

- **A release during an excursion of COIL** (items 53 and 61): a release while COIL still
  settles from a large excursion did not restart within 70 us at tt before the hold on the
  settled test. With it, scratch runs of the sequence bench's run 3 with C1 let go 3 us before
  OSC_EN rises restarted (t90 38.4 us at tt and 54.1 us at slow from C1's release, extracted,
  with the cells of item 61); the case is not a CI run and was not rerun on the loop of item 65.
- **The model** (items 54 and 60): its frequency is up to 5.6% above the transistors' at codes 0
  to 3 (tt and fast), and the 20 us transistor runs are still settling at codes 0 to 4 at every
  corner (CI run on 1882f93), so no corner prints a figure. Its start-up over 8 phases now meets its row (28.5 us at slow,
  model_range).
- **Start-up at the f_lowest crossing** (ss, wcs, 125 C, 3.0 V, code 15): t90 48.9 us on the
  loop of item 65. The preset stands 1.35 to 1.77 times over the running IB4 at the hot corners
  and 1.12 at slow; a preset offset that falls with temperature (about -0.4 mV/K) would bring the
  hot corners near 1.2 while keeping slow, and is the next step.
- **The start-up overshoot** (item 65): at fast COIL reaches the zn4 limit during the hold (5 to 7
  times the setpoint), over the budget of 1.3 at the highest f0; the same preset offset would
  reduce it.
- **Saturation margin at fast code 15**: CCCII4's xmn5 keeps 17.9 mV at the bottom of the swing
  (20 mV needed); the other runs' smallest margins are 26 mV or more (headroom, schematic).
- The own budget rows on the CCCII's inner pole (50 x f0) and Z match are not met; the design
  carries the excess phase and is centred on it (loop bench, core_loop).
- **CI time** (items 52, 59 and 69): 81 minutes of `make check` on bea73ea; some 50 simulations share the 8
  cores at the peak, so the runs themselves have to shrink.
- **THD over mismatch** (item 55): 2.05% at tt code 0 sample 6 with the benches' former
  reference; 1.99081% there in the check runs on b523f5b, ce6de18 and bea73ea (item 73), so the row is met by 0.01 points. Its cause is the sections' DC error, most of it from
  CCCII4's IB sink (item 72), which also sets the THD of 2.36% at ss, bcs, 3.0 V, -40 C, code 0
  (signoff/vsine_crossed.toml) and the cccii4 balance row.
- **Start-up where fast hot transistors meet slow passives** (item 71): t90 52.3 us at ff, wcs,
  3.6 V, 125 C, code 15, with the preset about 1.8 times the critical IB4, as at f_lowest.
- **Start-up over mismatch**: t90 up to 42.8 us over the 8 samples at tt (not a row of the
  check, which judges the corners); it follows the start-up overshoot.
