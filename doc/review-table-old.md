# vsine: the project's review table

One line for each finding of the plan's design review (R1 to R6), and for the two cases of its
second review: the run or test that answers it, and its result so far. Figures are schematic
(SPICE netlists, no layout) from `signoff run signoff/vsine.toml` on the circuits of commit
44c62cd, at the typical corner (tt, 3.3 V, 27 C) unless the line names another; single benches
run with `signoff sim signoff/vsine.toml BENCH --corner CORNER`. "Loop-gain AC runs" are design
runs of the core opened at y4 (docs/design-notes.md), not benches of the project.

| finding | run or test | result so far |
|---|---|---|
| R1 loop excess phase lowers f0; R1 with C_Y4 the largest term | `cccii` bench (inner pole at IB(0), IB(15)); loop-gain AC runs; `osc` f_mhz at code 15, every corner | The strong-inversion gain stage's y4 pole (3.4 MHz) was the largest term; at L = 1 um it is near 8.5 MHz (9 and 18 degrees at codes 0 and 15, loop-gain AC runs at 5.4 pF). Inner poles 15.1 MHz at IB(0), 34.8 MHz at IB(15), under the 50 x f0 budget (pending: cccii_inner_pole_code0/15). The range is centred on the simulated f (C1..C3 5.4 pF): 1.344 and 2.835 MHz at tt, but 2.28 MHz at slow code 15 (pending: code_range_high). The y4 pole has no bench of its own (pending: bench-y4_pole). Open. |
| R2 moderate inversion is an offset | `cccii` bench rx_ratio at IB(0) and IB(15), every corner | RX/(U_T/2IB) 1.09 and 1.34 at tt, 1.35 and 1.62 at slow (pending: cccii_rx); centred out at tt. 125 C with ss (the crossing) not run yet (pending: crossings). Open. |
| R3 the AGC cannot retract a maximum preset; the core can latch at its limits | `osc` start-up at both codes and corners; the recovery bench | Preset about 1.12x the running IB4 with the IB4 tail following the code; zn4 limited to 3 IB4, so IB4 controls the swing at any amplitude; proportional fast attack on IB4. t90 8.6 and 29.2 us at tt, 29.1 and 54.0 us at slow (pending: startup). At fast the release kick throws the core into a large mode (pending: function); the first power-up with OSC_EN high does the same at every corner (enable_seq). The large-state recovery bench is not built (pending: bench-recovery). Open. |
| R4 AGC ripple and crossover budgets | `agc_stb` at both end codes, every corner; IB4 ripple from `osc` | Phase margin 70 deg at 44 kHz (code 0) and 96 deg at 54 kHz (code 15) at tt; 50 and 53 deg at slow; 58 deg at fast code 0, no value at fast code 15 (no steady oscillation; pending: agc_stability). IB4 ripple is not printed yet (pending: bench-ripple). Open. |
| R5 a shorted coil leaves the buffer at 1 degree | `buf_stb` pm_deg, pm_open_deg, pm_short_deg, every corner; a 20 us short transient | Isolation resistor with the feedback inside it: 72 / 81 / 87 deg at tt (coil / open / shorted), 64 deg or more at every corner; rows met. The 20 us short transient is not built (pending: bench-coil_short). |
| R6 CI time had no budget | the CI log's wall time; the osc step rate | `signoff run` 15 min 37 s on 8 cores; 160 steps/s, runs x steps in README.md. Met. |
| second review, case 1: BIAS_EN rising with OSC_EN high skips preset, hold and kick | `enable_seq` bench (C_DC empty, OSC_EN high, BIAS_EN rising) | Held: the core ends in a large mode at every corner (osc_ok 0; coil 0.6 to 1.3 V). A COIL-settled latch on the internal enable, tried in a design run, did not remove it. Still open (pending: enable_seq_function, enable_seq_ready, ready-latch). |
| second review, case 2: CCCII4 offset puts DC through the sections, HD2 | `osc` thd_pct, nominal and over 8 mismatch samples | Held: the systematic part was removed (cascoded Z mirrors: i3 DC about -6 nA at code 0); THD 0.21% and 0.45% nominal, but 0.29 to 3.46% over 8 samples at tt, 6 of 16 over 2% (pending: thd_mismatch). Still open. |
