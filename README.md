# vsine: tunable third-order CCCII sine oscillator

vsine is analog IP that excites the coil of an inductive position sensor: a sine of 200 mV peak at
1.4 to 2.8 MHz, tuned by a 4-bit code, on IHP SG13G2 with sg13_hv MOS, AVDD 3.0 to 3.6 V, -40 to
125 C. Three cascaded current-mode low-pass sections, each a translinear class-AB second-generation
current conveyor (CCCII) in weak inversion with a grounded X terminal and a cap_cmim capacitor, and
an inverting CCCII gain stage with the rppd resistor R1, close a loop that oscillates where each
section gives 60 degrees. PTAT bias makes RX = U_T/(2 IB) flat in temperature; IB1..IB3 set the
frequency and IB4 alone sets the oscillation condition, under an amplitude loop (AGC). A two-stage
class-AB buffer drives the coil.

**State: first cut, not signed off.** Every block exists as transistors, and the whole circuit
oscillates as specified at the typical corner at both end codes (`function_tt` met). It also runs
at the slow corner; at the fast corner (3.6 V, 125 C, ff) it falls into a large, distorted mode,
and the code range, THD over mismatch and the first power-up with OSC_EN high are not met yet.
`signoff/pending` is the one list of what is unmet or unbuilt.

## Block diagram

```
 CODE[3:0] BIAS_EN OSC_EN (DVDD)        IREF (10 uA PTAT, sunk by the IP)
     |        |      |                    |
 [vsine_ls x6] --> AVDD-level controls --> [vsine_bias] -- IB1 = IB2 = IB3 = IB(code) --+
                                             |  |  +-- I4TAIL --> [vsine_agc] --IB4--+  |
                                             |  +----- biases: vcm, agc, buf         |  |
                           VCM <-- [vsine_vcm]                                        v  v
 vsine_core = 4 x vsine_cccii + vsine_bias + hold switches + kick        i3 (probe vi3)
  +->(Y1,C1)[CCCII1]-zp->(Y2,C2)[CCCII2]-zp->(Y3,C3)[CCCII3]-zp-->(Y4,R1)[CCCII4]-zp-> R_L -> BUF_IN
  |   zn->Y1            zn->Y2             zn->Y3                  |
  +------------------- zn (about -5 i3, limited to +-3 IB4) --------+
  X1..X4, C1..C3, R1 and R_L return to VCM
 BUF_IN -> [vsine_buf] -> COIL -> C_DC 100 nF -> 22 uH + 18.4 ohm (5 pF across) -> ground
                            +--> [vsine_agc: detector, PI integrator, steering of I4TAIL] --+
```

Cells (cells/, one block a file, hand-written SPICE): `vsine_cccii`, `vsine_bias`, `vsine_agc`,
`vsine_buf`, `vsine_vcm`, `vsine_ls` (the leaf cells), `vsine_core` and `vsine` (the levels above).

## Results

Figures from `signoff run signoff/vsine.toml` on the circuits of commit 44c62cd (the run `make
check` makes), marked **schematic**: simulated from the SPICE netlists, no layout drawn or
extracted. Typical corner (tt, 3.3 V, 27 C), nominal devices; the other corners in the last
column. The verdict of that run is SIGNOFF OPEN, with every unmet row in signoff/pending.

| row | figure, tt, code 0 | figure, tt, code 15 | limit | other corners (schematic) |
|---|---|---|---|---|
| function_tt (osc_ok) | 1 | 1 | 1 | slow 1, 1; fast 0, 0 (pending) |
| frequency (f_mhz) | 1.344 MHz | 2.835 MHz | code 0 <= 1.4, code 15 >= 2.8 | slow 1.011, 2.277; fast: large mode (pending) |
| THD of i3, 32 cycles (thd_pct) | 0.21% | 0.45% | 2% (0.5% stretch at tt) | slow 0.28%, 1.56%; 8 samples at tt up to 3.46% (pending) |
| coil amplitude (coil_mv) | 202 mV | 202 mV | 150 to 250 mV | slow 176, 173 mV |
| start-up, OSC_EN to 90..110% (t90_us) | 8.6 us | 29.2 us | 40 us | slow 29.1, 54.0 us (pending) |
| supply current AVDD + DVDD (idd_ma) | 0.87 mA | 0.74 mA | 2.5 mA at code 15 | |
| amplitude loop phase margin (agc_stb pm_deg) | 70 deg at 44 kHz | 96 deg at 54 kHz | 45 deg | slow 50, 53 deg; fast 58 deg, code 15 no value (pending) |
| buffer phase margin, coil / open / shorted (buf_stb) | 72 / 81 / 87 deg (no code) | | 45 deg | coil 64 to 78, open 75 to 86, shorted 87 deg over the corners |
| core saturation margin (headroom) | 46 mV | 16 mV | own row 20 mV | slow 16 mV (pending) |


## Commands

On a fresh machine with the kit under PDK_ROOT, ngspice and signoff installed:

    make osc      # the main job: the whole oscillator at typical, codes 0 and 15, with its figures
    make test     # the project's tests (the measurement code)

`make check` (what `.ci/run` calls) runs the tests, then `signoff run` on every configuration in
signoff/, then prints signoff/pending. Block benches are make targets too: `make cccii`, `make dac`,
`make vcm`, `make ls`, `make buf_stb`, `make agc_stb`, `make headroom` (at `CORNER=tt`, `slow` or
`fast`).

## Sign-off

The project needs `signoff`, its sign-off tool: `signoff run signoff/vsine.toml` simulates every
bench at the corners of signoff/vsine.limits.toml (an exact copy of the locked limits) and holds
each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

The IP has no clocked logic: its control is static pins through six transistor-level level
shifters. The check's logic items (a self-checking bench, a reset test, the OpenROAD flow, a logic
fault) therefore do not apply.

## CI time

`.ci/run` on a clean clone with an empty HOME took 14 min 47 s for `make check` on 8 cores: the
tests 5 s, `signoff run signoff/vsine.toml` 882 s (its spec check; 84 min of CPU in an earlier
run of the same circuits). The osc bench's step rate, measured on its netlist at tt code 0
(one ngspice thread, `rusage`): 12 123 accepted steps in 75.5 s of transient, about 160 steps/s.
Runs x steps of that sign-off: osc 22 runs (3 corners x 2 codes, 8 mismatch samples x 2 codes at
tt), 279 thousand steps; agc_stb 6 runs, 107 thousand; enable_seq 6 runs, 182 thousand; the block
benches (cccii, dac, vcm, ls, buf_stb, headroom) are DC, AC or short transients. At 160 steps/s
that is about 59 CPU minutes of long transients, spread over the 8 cores.

## Documents

- docs/design-notes.md: each design failure met, with its cause and fix, and where the design left
  the plan.
- docs/review.md: the review table, one line for each finding of the design review.
- doc/design_review.rst: the cases of the second review that held, as design rules.
- meas/README.md: the measurement code (THD over 32 cycles, envelope and t90, loop-gain margin).
