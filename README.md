# vsine: tunable third-order CCCII sine oscillator

vsine is analog IP that excites the coil of an inductive position sensor: a sine of 200 mV peak at
1.4 to 2.8 MHz, tuned by a 4-bit code, on IHP SG13G2 with sg13_hv MOS, AVDD 3.0 to 3.6 V, -40 to
125 C. Three cascaded current-mode low-pass sections, each a translinear class-AB second-generation
current conveyor (CCCII) in weak inversion with a grounded X terminal and a cap_cmim capacitor, and
an inverting CCCII gain stage with the rppd resistor R1, close a loop that oscillates where each
section gives 60 degrees. PTAT bias makes RX = U_T/(2 IB) flat in temperature. IB1..IB3 set the
frequency, and IB4 alone sets the oscillation condition under an amplitude loop (AGC). A two-stage
class-AB buffer drives the coil.

**State: not signed off.** The whole oscillator runs at the three locked corners at both end codes,
with the core drawn, checked and extracted. `signoff/pending` is the one list of what is unmet or
not built yet; the results below say which rows those are.

## Block diagram

```
 CODE[3:0] BIAS_EN OSC_EN (DVDD)        IREF (10 uA PTAT, sunk by the IP)
     |        |      |                    |
 [vsine_ls x6] --> AVDD-level controls --> [vsine_bias] -- IB1 = IB2 = IB3 = IB(code) --+
                 |                           |  |  +-- I4TAIL --> [vsine_agc] --IB4--+  |
                 +--> [vsine_ready] -- rdy   |  +----- biases: vcm, agc, buf         |  |
                        OSC_EN AND BIAS_EN AND rdy = internal enable (to vsine_agc)   |  |
                           VCM <-- [vsine_vcm]                                        v  v
 vsine_core (drawn) = 4 x vsine_cccii + vsine_bias                       i3 (probe vi3)
  +->(Y1,C1)[CCCII1]-zp->(Y2,C2)[CCCII2]-zp->(Y3,C3)[CCCII3]-zp-->(Y4,R1)[CCCII4]-zp-> R_L -> BUF_IN
  |   zn->Y1            zn->Y2             zn->Y3                  |
  +------------------- zn (about -5 i3, limited to +-3 IB4) --------+
  X1..X4, C1..C3, R1 and R_L return to VCM
 BUF_IN -> [vsine_buf] -> COIL -> C_DC 100 nF -> 22 uH + 18.4 ohm (5 pF across) -> ground
                            +--> [vsine_agc: detector, PI, steering of I4TAIL] --IB4--+
```

Cells (cells/, one block a file, hand-written SPICE): `vsine_cccii`, `vsine_bias`, `vsine_agc`,
`vsine_buf`, `vsine_vcm`, `vsine_ls`, `vsine_ready` (the leaf cells), `vsine_core` (the four
CCCIIs and the bias, drawn by layout/vsine_core.py) and `vsine` (the top: the core, C1..C3, R1,
R_L, the ib4 capacitor, the AGC, the ready circuit, the buffer and the level shifters).

## Results

Figures from the `signoff run` of each configuration that `.ci/run` made on a clean clone of
commit 59f2193. The rows of signoff/vsine.toml are marked **extracted**: the core (vsine_core) is
simulated from the netlist that Magic extracts from its drawn GDS, with wiring capacitance, and the
other cells from their schematics. The block rows of signoff/vsine_blocks.toml are **schematic**,
and the core's own rows of signoff/vsine_core.toml are **extracted**. The verdicts were SIGNOFF
OPEN for vsine and vsine_blocks, with every failed row in signoff/pending, and SIGNOFF PASS for
vsine_core.

| Row (figure) | tt, code 0 | tt, code 15 | slow, codes 0 / 15 | fast, codes 0 / 15 | Limit | View |
|---|---|---|---|---|---|---|
| function (osc_ok) | 1 | 1 | 1 / 1 | 1 / 1 | 1 | extracted |
| frequency (f_mhz) | 0.986 MHz | 3.487 MHz | 0.788 / 2.840 | 1.208 / 4.082 | code 0 <= 1.4, code 15 >= 2.8 | extracted |
| THD of i3, 32 cycles (thd_pct) | 0.77% | 0.48% | 1.03 / 0.48% | 0.92 / 0.51% | 2% (0.5% stretch at tt) | extracted |
| coil amplitude (coil_mv) | 200.6 mV | 201.0 mV | 182.7 / 181.6 | 219.7 / 220.8 | 150 to 250 mV | extracted |
| start-up, OSC_EN to 90..110% (t90_us) | 21.6 us | 26.5 us | 21.8 / 34.3 | 12.2 / 21.3 | 40 us | extracted |
| supply current (idd_ma) | 1.04 mA | 0.78 mA | 0.95 / 0.61 | 1.22 / 1.05 | 2.5 mA | extracted |
| amplitude loop phase margin (agc_stb pm_deg) | 52.3 deg | 46.1 deg | 46.0 / **32.9** | 47.1 / 54.5 | 45 deg | extracted |
| buffer phase margin, coil / open / shorted | 72.2 / 81.4 / 86.9 deg | | 78.3 / 85.9 / 87.0 | 64.5 / 74.8 / 87.1 | 45 deg | schematic buffer |
| release kick (i3_kick_ratio) | 0.68 | 0.23 | 0.62 / 0.22 | 1.19 / 0.34 | 1.5 | extracted |
| IB4 ripple at 2 f0 (ib4_ripple_pct) | 0.58% | 0.005% | 0.91 / 0.004% | 0.36 / 0.006% | 1% | extracted |
| first power-up, BIAS_EN to 90..110% (enable_seq t90_us) | 37.7 us | 42.6 us | 47.2 / 59.6 | 22.7 / 31.9 | 100 us | extracted |
| coil short, recovery (coil_short t90_us) | 14.3 us | 13.4 us | 21.7 / 16.6 | 9.6 / 12.1 | 100 us | extracted |
| recovery, cases 1 to 4 (recovery t90_us) | 42.5 / 27.7 / 56.3 / 14.7 us | | 56.8 / 34.1 / 37.7 / 18.5 | 32.6 / 23.6 / 69.2 / 11.3 | 100 us | extracted |
| over 8 mismatch samples at tt (osc) | 0.951 to 1.038 MHz, THD 0.68 to **2.31%**, 181.7 to 218.9 mV | 3.356 to 3.642 MHz, THD 0.24 to 0.73%, 174.2 to 223.4 mV | | | as above | extracted |
| core loop at code 15 (core_loop f360_mhz) | | 3.53 MHz | 2.87 | 4.14 | 2.8 MHz | extracted |

Open (signoff/pending): over the 8 mismatch samples at tt every run oscillates and settles and the
code range and coil amplitude hold, but one sample's THD at code 0 is 2.31%, nearly all HD2 from a
section's DC offset; the amplitude loop's margin at slow code 15 is 32.9 degrees; the block rows on
RX, the sections' inner pole and Z match, and the saturation margin of CCCII4's xmn5 at fast code
15 (17.3 mV, 20 mV needed).

The drawn core (doc/vsine_core_layout.png, 262 x 601 um): DRC clean (the kit's KLayout deck), LVS
match, extraction with capacitance only, and the own rule script (layout/rules.py): no LU.b or
wide-metal violation, largest N+ to tie distance 17.3 um. Both planted faults of
signoff/vsine_core.toml (a translinear device's length, swapped tie implants) are caught.

## Commands

On a machine with the kit under PDK_ROOT, ngspice, KLayout and signoff installed:

    make osc      # the main job: the whole oscillator at typical, codes 0 and 15, with its figures
    make test     # the project's tests (the measurement code and the own rule script)

Both set up what they use: a virtual environment under build/ with the pinned packages of
requirements.txt, and for `make osc` the core's GDS (`make gds`, from layout/vsine_core.py). `make
check` (what `.ci/run` calls) runs the tests, draws the core, runs the own rule script on it, runs
`signoff run` on every configuration in signoff/ and prints signoff/pending. Other targets, each
at `CORNER=tt` (or `slow`, `fast`):

| Target | What it runs |
|---|---|
| `make cccii`, `cccii4`, `loop`, `dac`, `vcm`, `ls`, `headroom`, `agc_set` | block benches on the schematic cells (signoff/vsine_blocks.toml) |
| `make buf_stb`, `agc_stb`, `sequence` | benches of the whole oscillator on the extracted core (signoff/vsine.toml); `sequence` runs the large events (first power-up, coil short, code steps, integrator forcing, release with C1 off VCM) |
| `make model`, `model_range` | the behavioural model (models/vsine.va): against the transistors over the 16 codes, and its own figures at the end codes (meas/model_bench.py) |
| `make plots` | the datasheet's curves doc/*.png from the runs of signoff/vsine.toml (doc/plots.py) |
| `make core_loop` | the drawn core's opened loop (signoff/vsine_core.toml) |
| `make layout` | DRC, LVS and extraction of the drawn core |
| `make rules` | the own LU.b and wide-metal spacing script (layout/rules.py) on the core's GDS |
| `make picture` | doc/vsine_core_layout.png from the GDS (layout/render.py) |

The corner crossings (crossings/vsine_crossings.toml) run outside CI; doc/crossings.md lists every
command and its result.

## Sign-off

The project needs `signoff`, its sign-off tool. Three configurations:

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/vsine.toml | models | the whole oscillator on the extracted core, with the locked limits (signoff/vsine.limits.toml, an exact copy of the locked file) and the own rows |
| signoff/vsine_core.toml | analog | the drawn core: DRC, LVS, extraction, its loop row and two planted faults |
| signoff/vsine_blocks.toml | models | the block benches and their own rows, on the schematic cells |

`signoff run CONFIG` simulates every bench at the corners and holds each figure to its row. Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending. The IP has no clocked logic: its control is static pins
through six transistor-level level shifters, so the check's logic items do not apply.

## CI time

`.ci/run` on a clean clone of commit 59f2193 with an empty HOME took 59 min 46 s on 8 cores (make
check 3586 s), over the 30 minutes it should take; signoff/pending lists it as ci-time. The parts:
the tests 9 s; `signoff run signoff/vsine.toml` about 47 min (its spec check, 2742 s);
vsine_blocks about 11 min (644 s), most of it the headroom bench's settled transients of 250 us;
vsine_core about 3 min, with its two planted faults. The whole-oscillator runs dominate: osc 22
runs of 120 us (3 corners x 2 codes, and the 8 locked mismatch samples x 2 codes at tt), recovery
12 runs of 220 us, enable_seq and agc_stb 6 runs each, coil_short 6 runs. A run of the osc bench
at code 15 takes 4 to 5 minutes on one ngspice thread.

## Documents

- doc/design-notes.md: where the design left the plan, each design failure with its cause and
  fix, the code range budget, the drawn core, and what is open.
- doc/design_review.rst: the review table, one line for each finding of the three reviews, with
  its run and result.
- doc/crossings.md: the corner crossings, every command and its result.
- doc/datasheet.md: the user guide with the electrical characteristics, the code table and the
  main curves (doc/f_code.png, doc/startup.png, doc/spectrum.png and doc/loops.png, made by
  doc/plots.py with `make plots`).
- doc/vsine_core_layout.png: the drawn core (made by `make picture`).
- meas/README.md: the measurement code (THD over 32 cycles, envelope and t90, loop-gain margin).
- layout/README.md: the layout script and the own rule script.
