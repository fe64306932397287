# vsine: design notes

Each design failure met so far, with its cause and fix, and each place where the design left the
plan (architecture and budgets) and why. Figures come from schematic simulations with the kit's
models at the typical corner (tt, 3.3 V, 27 C) unless a line says otherwise; the benches named are
in benches/ and run with `signoff sim signoff/vsine.toml BENCH --corner tt`.

## Where the design left the plan

- **CCCII4 in strong inversion, not weak.** A weak-inversion gain stage expands: with V_Y4 near
  one U_T its gain on the fundamental grows with amplitude, and the whole-loop runs (four CCCIIs
  with bench biases, IB4 fixed) ran the core to its limits (i3 27 uA peak to peak) from any start
  with IB4 from 0.6 uA up, far faster than an AGC at a 15 kHz crossover can act. In strong
  inversion the class-AB square law, I3 - I4 = 4 k V_ov v, is linear while |v| < V_ov; the same
  runs with NMOS 5.2u/2u and PMOS 23.6u/2u (V_ov about 0.15 V) grew as a clean exponential and
  limited softly. RX4 = V_ov/(4 IB4), so the gain goes as sqrt(IB4), which the AGC absorbs.
- **R1 = 150 kohm, not 51.7 kohm.** With the gain stage off weak inversion RX4 is two to three
  times U_T/(2 IB4), so 51.7 kohm gave a loop gain under 8.
- **IB1..IB3 and IB4's tail stay on in standby.** Switching them on at the OSC_EN edge threw the
  sections far from their operating point at the very moment the hold let go. osc_en now releases
  only the hold on C1..C4's nodes and the AGC preset; the bias block's osc_en input is tied to
  bias_en in vsine_core. Standby current grows by the core's bias (tens of uA).
- **y4 is held at VCM in standby too.** Otherwise the loop-open DC error of the gain stage flows
  into the held C1 and becomes a large kick at the release.
- **The detector is a soft maximum, half wave, and AC-coupled.** A source-coupled NMOS pair
  follows the larger of sense and vcm; its mean rises by about A/(pi n). It is a half-wave
  detector (ripple at f0, not 2 f0). The sense input is AC-coupled (4 pF, 2 Mohm rhigh, 20 kHz),
  because the core's DC error at COIL (below) otherwise reads as amplitude.
- **The fast attack is a bounded clamp.** See the failures below.
- **New ports.** vsine_agc has `en` (bias_en) to switch its dividers off; vsine_core exports `oei`,
  the internal oscillator enable (osc_en AND bias_en), which the AGC uses.

## Failures met, with cause and fix

1. *ngspice parameter names.* A subcircuit parameter `ln` broke the kit's model expressions
   (`ln` is ngspice's logarithm). Fix: the size parameters are wtn, ltn, ngtn, wtp, ltp, ngtp.
2. *`temper` in `.param`.* ngspice evaluates `.param` once, without the temperature. Fix: PTAT
   bench currents are B-sources.
3. *IB imbalance in the CCCII.* The NMOS copy that feeds the top PMOS source sat at 1.3 V more
   V_DS than the input diode, and the top and bottom IB differed by about 20% in the gain stage:
   through R1 a Y4 offset of 30 mV. Fix: a diode-connected PMOS in series (XMB5) brings its drain
   near the input diode's voltage.
4. *Z-mirror gains.* zn's two mirror levels saw 1.6 V more V_DS than their diodes: zn gain 1.10
   to 1.19 against zp 1.04 to 1.07 (cccii bench). Fix, partial: level-shift diodes XMN8 and XMP8
   in the zn path. Still open: 5% at IB(15) and 12% at IB(0), listed in signoff/pending
   (cccii_z_match); the next fix is cascoded Z mirrors.
5. *Short-channel gain stage.* CCCII4 at L = 0.5 um carried several uA of DC error current
   (DIBL against the different V_DS of M1 and M3), which pushed section 1 off centre and stopped
   the oscillation. Fix: long channels (2 um) in the gain stage and its mirrors.
6. *The detector read DC as amplitude.* The zp4 mirror error of about 0.3 to 0.4 uA across
   R_L = 180 kohm puts COIL 50 to 70 mV off VCM; a DC-coupled half-wave detector reads it as
   about (pi/2) x 60 mV of amplitude, and the loop never started. Fix: AC coupling (above).
7. *Fast attack through a diode.* The first fast-attack path reached Cint through an NMOS diode
   whose drain could not rise a threshold above Cint's node: it never conducted. Fix: a current
   comparator (the pair's share against a 1.2 uA threshold) driving a PMOS switch.
8. *Fast attack that wound up.* Charging Cint at 2.4 uA took IB4 to zero, the oscillation died and
   the 50 nA OTA needed over 100 us to bring IB4 back. Fix: the fast attack drives 0.25 uA into
   vint, above Rz: a clamp of about 0.26 V that lets go as soon as the level falls, and a charge
   of Cint five times faster than the OTA.
9. *Hold switches inverted in a design bench.* A bench-only switch model held C1..C3 while
   running; found when the core would not start. The product's hold is transmission gates on
   oei/oeb in vsine_core.

## Open, as of the last osc runs at typical (listed in signoff/pending)

- **Start-up runaway.** Within about 2 us of the OSC_EN edge the core reaches its limits at both
  end codes, before the AGC acts; at code 0 the AGC then settles the amplitude (coil 156 mV, THD
  0.73%) but too slowly for osc_ok (drift 1.3% over the window, 1% allowed), and at code 15 it
  squegs (bursts to the limits and back). Cause, as far as the runs show: the chain's DC error
  (i3 about -75 nA DC at code 0, from the Z-mirror gains of failure 4 acting through the DC loop,
  which puts 8 x i3_dc into y1) moves section 1 off centre, where its gain expands; and the AGC's
  crossover (about 15 kHz by design) is slower than the envelope's growth. Next: cascoded Z
  mirrors (removes the DC error at its cause), then the AGC's crossover scaled with the code.
  Three attempts are recorded above (preset 0.433, 0.509, 0.476 AVDD; OTA tail 0.05, 0.2, 0.8 uA).
- **Excess phase.** f0 at code 0 is 0.84 MHz, not the 1.1 MHz the code range was centred on: the
  inner poles (17 MHz at IB(0), 40 MHz at IB(15), cccii bench) and the gain stage's Y4 pole lower
  it. The code range is not yet re-centred.
