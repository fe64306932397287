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
with the core drawn, checked and extracted, and a Verilog-A model with its parameters from block
simulations. `signoff/pending` is the one list of what is unmet or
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

The figures below are from `.ci/run` on a clean clone of bea73ea with an empty HOME, which
ended green (exit 0; `make check` 81 minutes). The benches deliver exactly 10 uA x T/300.15 K
into IREF, C1..C3 are 54.0 um, the amplitude loop steers IB4 over 0.2 to 0.8 I4TAIL
(doc/design-notes.md, items 70 to 72), and the osc bench runs on ngspice's own gmin of 1e-12 S
(item 73). vsine_core ended SIGNOFF PASS, and vsine, vsine_blocks and vsine_crossed SIGNOFF OPEN,
each with every failure listed in signoff/pending.
Rows of signoff/vsine.toml and signoff/vsine_crossed.toml are marked **extracted**: the core
(vsine_core) is simulated from the netlist that Magic extracts from its drawn GDS, with wiring
capacitance, and the other cells from their schematics. The model rows are **model**
(models/vsine.va, its parameters from block simulations at the corner). The block rows of
signoff/vsine_blocks.toml are **schematic**. A blank cell is a case that the row does not judge.

| Row (figure) | tt, code 0 | tt, code 15 | slow, codes 0 / 15 | fast, codes 0 / 15 | Limit | View |
|---|---|---|---|---|---|---|
| function (osc_ok) | 1 | 1 | 1 / 1 | 1 / 1 | 1 | extracted |
| frequency (f_mhz) | 1.014 MHz | 3.499 MHz | 0.828 / 2.847 | 1.230 / 4.100 | code 0 <= 1.4, code 15 >= 2.8 | extracted |
| THD of i3, 32 cycles (thd_pct) | 0.69% | 0.49% | 1.65 / 0.47 | 0.98 / 0.52 | 2% (0.5% stretch at tt) | extracted |
| coil amplitude (coil_mv) | 199.5 mV | 199.9 mV | 181.4 / 180.7 | 218.1 / 219.5 | 150 to 250 mV | extracted |
| start-up, OSC_EN to 90..110% (t90_us) | 37.2 us | 35.5 us | 32.1 / 34.4 | 35.6 / 37.3 | 40 us | extracted |
| supply current (idd_ma) |  | 0.763 mA |  |  | 2.5 mA at tt code 15 | extracted |
| amplitude loop phase margin (agc_stb pm_deg) | 57.2 deg | 50.7 deg | 49.4 / 47.5 | 61.1 / 63.2 | 45 deg | extracted |
| buffer phase margin, coil / open / shorted (buf_stb) | 72.2 / 81.4 / 86.9 deg |  | 78.3 / 85.9 / 87.0 | 64.5 / 74.8 / 87.1 | 45 deg | schematic buffer |
| release kick (i3_kick_ratio) | 0.83 | 0.21 | 0.98 / 0.25 | 1.11 / 0.25 | 1.5 | extracted |
| IB4 ripple at 2 f0 (ib4_ripple_pct) | 0.559% | 0.0055% | 0.960 / 0.0068 | 0.277 / 0.0055 | 1% | extracted |
| first power-up, BIAS_EN to 90..110% (sequence power_t90_us) | 56.8 us | 55.1 us | 56.2 / 58.5 | 52.1 / 53.7 | 100 us | extracted |
| coil short 20 us, recovery (short_t90_us, code 0) | 17.9 us |  | 18.8 | 15.9 | 100 us | extracted |
| code step 0 -> 15 / 15 -> 0 (step_up, step_down t90_us) | 72.3 / 29.6 us |  | 17.0 / 19.7 | 91.5 / 27.5 | 100 us | extracted |
| integrator at its maximum-IB4 end (intg_t90_us, code 15) |  | 40.8 us | 40.8 | 41.8 | 100 us | extracted |
| release with C1 0.5 V off VCM (release_t90_us, code 15) |  | 43.7 us | 41.8 | 45.6 | 100 us | extracted |
| over 8 mismatch samples at tt (osc): f, THD, coil, t90 | 0.967 to 1.069 MHz, 0.40 to 1.99%, 184.9 to 220.2 mV, 35.0 to 42.8 us | 3.375 to 3.663 MHz, 0.23 to 0.75%, 181.0 to 224.5 mV, 30.6 to 42.6 us |  |  | as above (t90 judged at the corners) | extracted |
| ready after a power-up in standby, 8 samples (ready t_rdy_us) |  | 16.1 to 20.7 us |  |  | 60 us | extracted |
| model's code range (model_range f_code0 / f_code15) | 1.027 MHz | 3.487 MHz | 0.796 / 2.828 | 1.272 / 4.092 | as the frequency | model |
| model's start-up over 8 phases / THD over 256 cycles | 24.2 us / 0.26% |  | 25.2 us / 0.32% | 23.4 us / 0.17% | 40 us / 2% | model |
| core loop at code 15 (core_loop f360_mhz) | | 3.54 MHz | 2.87 | 4.15 | 2.8 MHz | extracted |
| the crossed corner, ss, bcs, 3.0 V, -40 C (vsine_crossed osc): function, THD, coil, reach90 | 1, **2.36%**, 181.1 mV, 6.5 us | 1, 0.54%, 181.2 mV, 10.8 us |  |  | 1, 2%, 150 to 250 mV, 40 us | extracted |

Open (signoff/pending): THD at the crossed corner's code 0 (2.36%, the sections' DC error); the
model's agreement; the block rows on RX, the sections' inner pole and Z match, CCCII4's IB balance
(up to 162 nA, 60 allowed) and the saturation margin of CCCII4's xmn5 at fast code 15 (16.3 mV,
20 mV needed); the start-up where hot fast transistors meet slow passives (f_lowest and
fast_wcs_hot), the start-up overshoot and the start-up over mismatch; a long coil short and a
release during an excursion of COIL, not run; and the CI time.

The drawn core (doc/vsine_core_layout.png, 262 x 601 um): DRC clean (the kit's KLayout deck), LVS
match, extraction with capacitance only, and the own rule script (layout/rules.py): no LU.b or
wide-metal violation, largest N+ to tie distance 17.3 um. Both planted faults of
signoff/vsine_core.toml (a translinear device's length, swapped tie implants) and the model fault
of signoff/vsine.toml (a DAC base unit ten times wide, caught by model_code_range_low) are caught.
The datasheet is doc/datasheet.md.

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
| `make ready` | the ready circuit after a power-up in standby over the 8 mismatch samples at typical (BIAS_EN to rdy; signoff/vsine.toml) |
| `make model`, `model_range` | the behavioural model (models/vsine.va): against the transistors over the 16 codes, and its own figures at the end codes (meas/model_bench.py) |
| `make plots` | the datasheet's curves doc/*.png from the runs of signoff/vsine.toml (doc/plots.py) |
| `make core_loop` | the drawn core's opened loop (signoff/vsine_core.toml) |
| `make layout` | DRC, LVS and extraction of the drawn core |
| `make rules` | the own LU.b and wide-metal spacing script (layout/rules.py) on the core's GDS |
| `make picture` | doc/vsine_core_layout.png from the GDS (layout/render.py) |

The corner crossings (crossings/vsine_crossings.toml) run outside CI; doc/crossings.md lists every
command and its result.

## Sign-off

The project needs `signoff`, its sign-off tool. Four configurations:

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/vsine.toml | models | the whole oscillator on the extracted core, with the locked limits (signoff/vsine.limits.toml, an exact copy of the locked file) and the own rows |
| signoff/vsine_core.toml | analog | the drawn core: DRC, LVS, extraction, its loop row and two planted faults |
| signoff/vsine_blocks.toml | models | the block benches and their own rows, on the schematic cells |
| signoff/vsine_crossed.toml | models | the whole oscillator on the extracted core where slow cold transistors at 3.0 V meet fast passives (ss, bcs, -40 C): steady oscillation, THD, coil amplitude and the first reach of 90% within 40 us |

`signoff run CONFIG` simulates every bench at the corners and holds each figure to its row. Its
last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending. The IP has no clocked logic: its control is static pins
through six transistor-level level shifters, so the check's logic items do not apply.

## CI time

`.ci/run` on a clean clone of bea73ea with an empty HOME spent 81 minutes in `make check` on 8
cores (97 minutes on ce6de18, 104 on b523f5b with 734 core-minutes of user time).
signoff/pending lists the time as ci-time: the aim is 30 minutes on 8 cores and 200
core-minutes. The four configurations run side by side (`make signoff`), and at the peak some 50
simulations share the 8 cores (the model bench runs 8 at a time at each corner), so every run is
slow. agc_stb has 90 minutes a run (`minutes = 45`, doubled by the configuration's patience),
because at tt code 15 it had not finished after 60 minutes in the run on b523f5b. The sequence
and headroom benches have 90 minutes a run, and the crossed corner's two runs 90.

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
