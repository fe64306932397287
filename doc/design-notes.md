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
- **IB1..IB3 and the IB4 tail stay on in standby**, so that the sections sit at their operating
  point when the hold lets go; y4 is held at VCM too.
- **The IB4 tail follows the code: 2.5 uA - 0.55 IB(code).** The critical IB4 falls with the code
  (excess phase grows with f0), so a fixed tail gave a preset 1.5x the critical at one end and 0.8x
  at the other. The tail is 2.17 uA at code 0 and 1.34 uA at code 15 (dac bench), and the preset
  is a fixed fraction of it.
- **The preset is about 1.12x the running IB4, not 1.3x the gain.** With this much excess phase the
  envelope grows about (loop gain)^3 a cycle; at 1.3x the running IB4 the core reached 2.5x the
  setpoint within a microsecond of the release (osc runs).
- **The detector is a half-wave soft maximum, AC-coupled and reset in standby.** A source-coupled
  NMOS pair follows the larger of sense and vcm; its mean rises by about A/(pi n). The coupling (4
  pF, 2 Mohm) keeps the core's DC error at COIL out; the coupling node is held at vcm while the
  internal enable is low.
- **The fast attack is a proportional limiter on IB4 itself**, at 1.5x the setpoint, behind a
  second ripple pole: the excess of the fast pair's share over a threshold is stolen from ib4
  ahead of CCCII4's input diode (70 uA/V of detector level), with no memory. The integrator (a
  70 nA OTA into Rz 1.06 Mohm + Cint 10 pF, Cp 0.5 pF) retracts the preset meanwhile. The ib4
  node carries 5 pF, a 300 kHz ripple pole.
- **The internal enable waits for COIL.** oei = OSC_EN AND BIAS_EN AND rdy, where rdy is a latch
  set once COIL is within about 45 mV of VCM (a window of two NMOS pairs) while both enables are
  high, and cleared while either is low (second review, case 1).
- **New ports.** vsine_agc has `en` (bias_en) to switch its dividers off; vsine_core exports `oei`
  and takes `coil`; vsine_cccii has `cn`, `cp` (the zn cascodes' gates); vsine_bias has `icmp`.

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
