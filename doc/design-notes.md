# vsine: design notes

Each design failure met so far, with its cause and fix, and each place where the design left the
plan (architecture and budgets) and why. Every figure is from a schematic simulation with the
kit's models at the typical corner (tt, 3.3 V, 27 C) unless a line says otherwise. The benches
named are in benches/ and run with `signoff sim signoff/vsine.toml BENCH --corner tt`; "loop-gain
AC runs" are design runs of the core with the loop opened at y4 (IB4 from an ideal source, not a
bench of the project: their deck is not kept), and "osc runs" are runs of the osc bench during the
design, with the circuit as it stood then.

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
- **The IB4 tail follows the code: 2.5 uA - 0.55 IB(code).** The critical IB4 falls with the code
  (excess phase grows with f0). The tail is 2.17 uA at code 0 and 1.34 uA at code 15 (dac bench),
  and every level of the amplitude loop that acts on IB4 is a fixed fraction of it (below).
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
- **New ports.** vsine_agc has `en` (bias_en) to switch its dividers off; vsine_core exports `oei`
  and takes `coil` and `beb` (the level-shifted BIAS_EN's complement, for vsine_ready); vsine_cccii has `cn`, `cp` (the zn cascodes' gates); vsine_bias has `icmp`.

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

## Open (listed in signoff/pending)

- **The fast corner and the first power-up** (items 19, 20): a large, slow mode of the core that
  the AGC does not leave. Next: the sections' DC error at 125 C at its cause (M1 against M3 V_DS
  at L = 0.5 um), a softer release of the hold, and the large-state recovery bench.
- **THD over mismatch** (second review, case 2): 0.29 to 3.46% over 8 samples at tt, 6 of 16 over
  2%. Next: the offset budget of the gain stage and its IB sources (about 1 mV, 1 sigma).
- **Code range over the corners.** The simulated range is 2.1:1 (1.34 to 2.84 MHz at tt, 1.01
  to 2.28 MHz at slow); with capacitor and process spread both ends cannot hold at every corner.
  Next: less excess phase at the top code (the sections' inner poles near 15 MHz at IB(0) and
  35 MHz at IB(15), cccii bench), or a wider DAC span.
- **Start-up at slow code 15**: t90 54 us (40 allowed).
- The own budget rows on the CCCII's inner pole (50 x f0) and Z match are not met; the design
  carries the excess phase and is centred on it. The core's saturation margins are 16 mV at
  their smallest (own rows want 20 and 50 mV).
