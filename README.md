# vsine: tunable third-order CCCII sine oscillator

vsine is analog IP that excites the coil of an inductive position sensor: a sine of 200 mV peak at
1.4 to 2.8 MHz, tuned by a 4-bit code, on IHP SG13G2 with sg13_hv MOS, AVDD 3.0 to 3.6 V, -40 to
125 C. Three cascaded current-mode low-pass sections, each a translinear class-AB second-generation
current conveyor (CCCII) in weak inversion with a grounded X terminal and a cap_cmim capacitor, and
an inverting CCCII gain stage with the rppd resistor R1, close a loop that oscillates where each
section gives 60 degrees. PTAT bias makes RX = U_T/(2 IB) flat in temperature; IB1..IB3 set the
frequency and IB4 alone sets the oscillation condition, under an amplitude loop (AGC). A two-stage
class-AB buffer drives the coil.

**State: first cut, not signed off.** Every block exists as transistors and the whole circuit
oscillates at typical, but the main row `function_tt` is not met yet: see the results table and
`signoff/pending`, the one list of what is unmet or unbuilt.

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
  +---------------------------- zn (-8 i3) ------------------------+
  X1..X4, C1..C3, R1 and R_L return to VCM
 BUF_IN -> [vsine_buf] -> COIL -> C_DC 100 nF -> 22 uH + 18.4 ohm (5 pF across) -> ground
                            +--> [vsine_agc: detector, PI integrator, steering of I4TAIL] --+
```

Cells (cells/, one block a file, hand-written SPICE): `vsine_cccii`, `vsine_bias`, `vsine_agc`,
`vsine_buf`, `vsine_vcm`, `vsine_ls` (the leaf cells), `vsine_core` and `vsine` (the levels above).

## Results

RESULTS_TABLE

## Commands

On a fresh machine with the kit under PDK_ROOT, ngspice and signoff installed:

    make osc      # the main job: the whole oscillator at typical, codes 0 and 15, with its figures
    make test     # the project's tests (the measurement code)

`make check` (what `.ci/run` calls) runs the tests, then `signoff run` on every configuration in
signoff/, then prints signoff/pending. Block benches are make targets too: `make cccii`, `make dac`,
`make vcm`, `make ls`, `make buf_stb` (at `CORNER=tt`, `slow` or `fast`).

## Sign-off

The project needs `signoff`, its sign-off tool: `signoff run signoff/vsine.toml` simulates every
bench at the corners of signoff/vsine.limits.toml (an exact copy of the locked limits) and holds
each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

The IP has no clocked logic: its control is static pins through six transistor-level level
shifters. The check's logic items (a self-checking bench, a reset test, the OpenROAD flow, a logic
fault) therefore do not apply.

## CI time

CI_TIME

## Documents

- docs/design-notes.md: each design failure met, with its cause and fix, and where the design left
  the plan.
- docs/review.md: the review table, one line for each finding of the design review.
- doc/design_review.rst: the cases of the second review that held, as design rules.
- meas/README.md: the measurement code (THD over 32 cycles, envelope and t90, loop-gain margin).
