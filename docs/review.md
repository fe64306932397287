# vsine: the project's review table

One line for each finding of the plan's design review (R1 to R6), and for the two cases of its
second review: the run or test that answers it, and its result so far. Every figure is from a
schematic simulation at the typical corner (tt, 3.3 V, 27 C) unless the line says otherwise; the
commands are `signoff sim signoff/vsine.toml BENCH --corner tt` or `signoff run signoff/vsine.toml`.

| finding | run or test | result so far |
|---|---|---|
| R1 loop excess phase lowers f0 | `cccii` bench (inner pole at IB(0), IB(15)); `osc` f_mhz at code 15 | inner pole 16.8 MHz at IB(0) and 40.2 MHz at IB(15), under the 50 x f0 budget (listed: cccii_inner_pole_code0/15); osc at code 0 gives 0.84 MHz against about 1.1 MHz planned. Open. The Y4 pole has no bench of its own yet (listed). |
| R2 moderate inversion is an offset | `cccii` bench, rx_ratio at IB(0) and IB(15) | RX/(U_T/2IB) = 1.09 at IB(0), 1.34 at IB(15), tt; 125 C not run yet (step 2 crossings). Open: the code range is not re-centred. |
| R3 AGC cannot retract a maximum preset; latch at the limits | `osc` start-up at code 0 and 15; the recovery bench from a large state | preset set near 1.1x the critical gain, IB4 can reach zero, fast attack added, C1..C3 and y4 held in standby. The core still reaches its limits right after the edge (see docs/design-notes.md); code 0 recovers (t90 65 us, over 40), code 15 squegs. The large-state recovery bench is not built (listed). Open. |
| R4 AGC ripple and crossover budgets | `agc_stb` at both end codes; IB4 ripple from `osc` | agc_stb not built (listed); ripple not printed yet. Open. |
| R5 shorted coil leaves the buffer at 1 degree | `buf_stb` pm_deg, pm_open_deg, pm_short_deg; 20 us short transient | isolation resistor with feedback inside it is in vsine_buf; figures from `signoff run` in README's table. The 20 us short transient is not built into CI (listed). |
| R6 CI time had no budget | the CI log's wall time; the osc step rate | measured and written into README.md (runs x steps and wall time). |
| second review, case 1: BIAS_EN rising with OSC_EN high skips preset, hold and kick | a bench of that sequence | still open (listed): oei = osc_en AND bias_en, so the preset and hold end as BIAS_EN rises; the COIL-settled condition is not built. |
| second review, case 2: CCCII4 offset and HD2 | `osc` thd_pct at code 0; an offset budget | still open (listed): the gain stage is now long-channel strong inversion (lower random offset), but the systematic DC error of the Z mirrors dominates: i3 about -75 nA DC at code 0. |
