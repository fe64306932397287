# vsine: corner crossings

The specification of vsine judges the oscillator at three locked corners (tt, slow and fast in
signoff/vsine.limits.toml). Its ranges of process, supply, temperature and passives also allow
corners that cross them, such as slow transistors on a hot die, fast transistors on a cold die or
at the lowest supply, and passives at one extreme with transistors at the other. These crossings
are defined in crossings/vsine_crossings.toml. Resistors, capacitors and HBTs are at their typical
corner unless the table says otherwise.

| Corner | MOS | AVDD (V) | DVDD (V) | Temperature (C) | Resistors, capacitors, HBTs |
|---|---|---|---|---|---|
| slow_hot | ss | 3.0 | 1.08 | 125 | typical |
| fast_cold | ff | 3.6 | 1.32 | -40 | typical |
| fast_hot_low | ff | 3.0 | 1.08 | 125 | typical |
| fast_wcs | ff | 3.3 | 1.2 | 27 | wcs |
| slow_bcs | ss | 3.3 | 1.2 | 27 | bcs |
| f_lowest | ss | 3.0 | 1.08 | 125 | wcs |
| f_highest | ff | 3.6 | 1.32 | -40 | bcs |
| slow_bcs_cold | ss | 3.0 | 1.08 | -40 | bcs |
| fast_wcs_hot_low | ff | 3.0 | 1.08 | 125 | wcs |
| fast_wcs_hot | ff | 3.6 | 1.32 | 125 | wcs |

The crossings were run once, outside CI, with `signoff sim` on crossings/vsine_crossings.toml,
one bench at one corner per command and without mismatch samples. The block benches cccii,
cccii4, dac, vcm, ls and buf_stb ran on the schematic cells. core_loop and osc ran on the core
extracted by Magic from build/gds/vsine_core.gds, and osc took its other cells as schematics. The
five corners slow_hot to slow_bcs carry the block benches and core_loop, and f_lowest and f_highest
carry osc at the code that sets each end of the frequency range. The configuration has no rows, so
`signoff sim` prints figures and judges nothing. Each verdict below compares the printed figures
with the limits given in its section. Each run's deck and log are in
build/signoff/cross_BENCH_CORNER/spec/ (the folder of each command is in its `--out`).

## Whole oscillator (osc, extracted core)

| Corner | Code | f_mhz | thd_pct | coil_mv | t90_us | i3_kick_ratio | ib4_ripple_pct | osc_ok | idd_ma | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | at least 2.8 at code 15, at most 1.4 at code 0 | at most 2 | 150 to 250 | at most 40 | at most 1.5 | at most 1 | 1 | | |
| f_lowest | 15 | 3.0405 | 0.26709 | 179.24 | 48.879 | 0.50581 | 0.0020382 | 1 | 0.87699 | missed (t90_us) |
| f_highest | 0 | 1.2354 | 1.7594 | 222.17 | 30.019 | 0.45978 | 0.98911 | 1 | 1.0065 | met |

Both extremes oscillate and settle, and the frequency range holds with margin at both ends. These
two runs are of the amplitude loop on rppd of item 65 of doc/design-notes.md. At f_highest code 0
the THD of i3 is 1.76 % with an IB4 ripple of 0.99 %, both within their limits. At f_lowest code
15 the start-up misses its 40 us: the preset lies 1.35 times over the running IB4 there (hot and
slow process), the coil overshoots to 860 mV during the hold, and once the loop has set IB4 near
its running value the amplitude relaxes at the oscillator's own slow envelope rate (t90 48.9 us).
The loop of items 47 to 49 (rhigh, Cint 14.3 pF, preset at vb) gave t90 33.2 us at f_lowest and a
THD of 2.19 % at f_highest; item 43's gave t90 43.4 us and 1.70 %, and the one before it a THD of
2.13 % at f_highest.

## Passives against transistors at the ends of supply and temperature

The last three corners put the passives against the transistors where the ratio of I4TAIL to the
critical IB4 is lowest (slow_bcs_cold: R1 low, CCCII4 deepest in moderate inversion) and highest
(fast_wcs_hot and fast_wcs_hot_low). The whole oscillator at slow_bcs_cold is judged in CI by
signoff/vsine_crossed.toml (function, THD, coil amplitude and the first reach of 90% within 40
us, codes 0 and 15); its figures are in the README's results.

| Corner | tail_ratio, code 0 | tail_ratio, code 15 |
|---|---|---|
| slow_bcs_cold | 1.67 | 1.82 |
| fast_wcs | 2.88 | 2.95 |
| fast_wcs_hot_low | 2.98 | 3.05 |
| fast_wcs_hot | 3.27 | 3.29 |

These are core_loop runs (extracted core, C1..C3 at 54.7 um) with the benches delivering 10 uA x
T/300.15 K into IREF. With the steering range of 0.2 to 0.6 I4TAIL the top met the critical IB4
at slow_bcs_cold code 0 and the amplitude ran a limit cycle; with 0.2 to 0.8 (design notes, item
71) it settles there. At fast_wcs_hot the preset stands about 1.8 times over the critical IB4,
and the start-up misses its 40 us before and after that change:

| Corner | Code | Amplitude loop | f_mhz | thd_pct | coil_mv | t90_us | reach90_us | osc_ok | Result |
|---|---|---|---|---|---|---|---|---|---|
| fast_wcs_hot | 0 | range 0.2 to 0.6 | 1.0423 | 0.614 | 217.9 | 49.47 | 1.01 | 1 | missed (t90_us) |
| fast_wcs_hot | 15 | range 0.2 to 0.6 | 3.4761 | 0.446 | 220.4 | 49.43 | 5.67 | 1 | missed (t90_us) |
| fast_wcs_hot | 0 | range 0.2 to 0.8 | | | | | | 0 | missed (drift -1.006%) |
| fast_wcs_hot | 15 | range 0.2 to 0.8 | 3.4761 | 0.448 | 221.5 | 52.26 | 5.39 | 1 | missed (t90_us) |

Both pairs of runs are osc on the extracted core with C1..C3 at 54.0 um. fast_wcs_hot_low was
run with core_loop only.

## Core loop (core_loop, extracted core)

The limit is f360_mhz at code 15 of at least 2.8 MHz, and the own row core_tail_ratio (i4tail over
the critical IB4) is 2.0 to 3.0 at both end codes.

| Corner | f360_mhz, code 0 | tail_ratio, code 0 | f360_mhz, code 15 | tail_ratio, code 15 | Result |
|---|---|---|---|---|---|
| slow_hot | 0.95828 | 2.4729 | 3.3242 | 2.5755 | met |
| fast_cold | 1.1543 | 2.8447 | 3.8142 | 2.901 | met |
| fast_hot_low | 1.0452 | 2.8243 | 3.5585 | 2.8969 | met |
| fast_wcs | 0.99652 | 2.972 | 3.3955 | 3.0441 | missed (tail_ratio) |
| slow_bcs | 1.051 | 2.1473 | 3.6922 | 2.2633 | met |

The loop frequency holds at every crossing. The tail ratio is 3.04 at fast_wcs code 15, just over
the top of its design window, so the preset sits a little higher above the critical IB4 there.
These runs use the core_loop bench as it stands, with its sweep from 1 kHz and five passes. The
first runs, with the sweep from 100 kHz, read the frequency high and are superseded.

## Coil buffer (buf_stb, schematic)

Each phase margin must be at least 45 degrees. pm_short_deg is the last figure of each run and the
printed line cuts it off ("and 1 more"), so its value is the one meas/stb_post.py prints to
post.log in the run's folder.

| Corner | pm_deg | pm_open_deg | pm_short_deg | ugf_mhz | iq_ma | Result |
|---|---|---|---|---|---|---|
| slow_hot | 70.149 | 79.623 | 86.2155 | 30.362 | 0.55612 | met |
| fast_cold | 74.325 | 82.652 | 87.6382 | 33.809 | 0.44309 | met |
| fast_hot_low | 70.074 | 79.891 | 87.4526 | 32.282 | 0.58288 | met |
| fast_wcs | 77.811 | 86.667 | 87.6073 | 32.051 | 0.48992 | met |
| slow_bcs | 66.154 | 75.74 | 86.0721 | 33.459 | 0.4608 | met |

## CCCII section (cccii, schematic)

The limits are rx_ratio of at most 1.5 and zmis_pct of at most 1, at codes 0 and 15. The tt rows
come from signoff/vsine_blocks.toml. f_inner_mhz is shown for reference. Its rows in
signoff/vsine_blocks.toml (55 and 180 MHz) are missed already at tt and are open in
signoff/pending.

| Corner | Code | rx_ratio | zmis_pct | f_inner_mhz | Result |
|---|---|---|---|---|---|
| tt (reference) | 0 | 1.0265 | 0.91414 | 9.7677 | met |
| tt (reference) | 15 | 1.3041 | 1.0605 | 32.11 | missed (zmis_pct) |
| slow_hot | 0 | 1.064 | 0.92847 | 9.2355 | met |
| slow_hot | 15 | 1.361 | 1.0661 | 30.496 | missed (zmis_pct) |
| fast_cold | 0 | 0.91369 | 1.0707 | 10.414 | missed (zmis_pct) |
| fast_cold | 15 | 1.1973 | 1.2309 | 33.283 | missed (zmis_pct) |
| fast_hot_low | 0 | 0.96477 | 1.1575 | 9.6449 | missed (zmis_pct) |
| fast_hot_low | 15 | 1.2345 | 1.3227 | 31.744 | missed (zmis_pct) |
| fast_wcs | 0 | 0.95899 | 1.0325 | 10.059 | missed (zmis_pct) |
| fast_wcs | 15 | 1.2295 | 1.1906 | 32.848 | missed (zmis_pct) |
| slow_bcs | 0 | 1.0969 | 0.80925 | 9.4759 | met |
| slow_bcs | 15 | 1.3824 | 0.9453 | 31.342 | met |

RX holds at every crossing, with 1.3824 at slow_bcs code 15 as the highest ratio. The zn against
zp mismatch is the row cccii_z_match, which is open in signoff/pending and already missed at tt
code 15. The crossings show it growing with fast transistors to 1.3227 % at fast_hot_low code 15.
As for core_loop, the run without `--at` failed, and the table comes from the runs with
`--at code=0,15`.

## Block benches judged against tt

dac, vcm, ls and cccii4 have no limit of their own in this record. Each is compared with the same
bench at tt in signoff/vsine_blocks.toml. A corner is met when two conditions hold. First, every
row of that bench in signoff/vsine_blocks.toml that applies at every corner holds. Rows set at tt
alone and rows over mismatch samples are left out. Second, the figure that defines the block
stays within 5 % of tt. The DAC's currents are PTAT by design, so their tt value is first scaled by
(T + 273.15)/300.15.

### Bias DAC (dac, schematic)

| Corner | ib_code0_ua | ib_code15_ua | ib_ratio | i4tail_ua | i4tail_code0_ua | ivcm_ua | i_own_ua | i4tail against scaled tt | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt (reference) | 0.30026 | 1.7983 | 5.9891 | 2.2385 | 3.9173 | 9.9841 | 23.942 | | |
| slow_hot | 0.39115 | 2.3414 | 5.9859 | 2.7847 | 4.873 | 13.06 | 31.392 | -6.2 % | missed (i4tail) |
| fast_cold | 0.23936 | 1.4334 | 5.9885 | 1.8731 | 3.2778 | 7.9098 | 18.898 | +7.7 % | missed (i4tail) |
| fast_hot_low | 0.39377 | 2.3546 | 5.9798 | 2.8037 | 4.9056 | 13.104 | 31.46 | -5.6 % | missed (i4tail) |
| fast_wcs | 0.30141 | 1.8049 | 5.9882 | 2.2471 | 3.9324 | 10.007 | 23.978 | +0.4 % | met |
| slow_bcs | 0.29921 | 1.7922 | 5.9898 | 2.2246 | 3.893 | 9.9635 | 23.909 | -0.6 % | met |

The percentages are computed from the printed figures. Against scaled tt, ib1 stays within 2.7 %,
ivcm within 2.0 % and i_own within 1.7 % at every crossing, and the code ratio stays between 5.9798
and 5.9898. i4tail rises with temperature less steeply than PTAT. It is 6.2 % low at 125 C and
7.7 % high at -40 C, in the same proportion at code 0 and code 15, and within 0.7 % of tt at 27 C.
No row of the specification judges i4tail away from tt. The AGC sets IB4 as a fraction of i4tail,
and the osc runs at 125 C (f_lowest) and -40 C (f_highest) both settle. All rows that apply at every
corner hold (ib_compliance_pct at most 1.0099, i_osc_off_na at most 0.17096, i_bias_off_na at most
0.71618, dnl_lsb at most 0.0021621). The tt rows bias_i4tail and bias_i4tail_code0 of
signoff/vsine_blocks.toml are centred on the tail's units at L = 3.65 um (2.17 to 2.40 uA and 3.80
to 4.20 uA), which the tt reference meets.

### VCM source (vcm, schematic)

| Corner | vcm_v | vcm_ratio | vcm_offset_mv | zout_1mhz_ohm | t_settle_us | idd_ua | Result |
|---|---|---|---|---|---|---|---|
| tt (reference) | 1.6612 | 0.5034 | 7.706 | 417.52 | 3.0496 | 77.203 | |
| slow_hot | 1.5044 | 0.50146 | 5.5035 | 454.4 | 3.0287 | 93.207 | met |
| fast_cold | 1.8169 | 0.50469 | 10.22 | 383.2 | 3.0728 | 68.222 | met |
| fast_hot_low | 1.51 | 0.50333 | 6.9127 | 434.66 | 3.0983 | 95.885 | met |
| fast_wcs | 1.6647 | 0.50445 | 8.4587 | 402.64 | 3.6724 | 78.215 | met |
| slow_bcs | 1.6566 | 0.50201 | 6.9851 | 432.74 | 2.4869 | 76.388 | met |

VCM tracks AVDD within 0.4 % of the tt ratio. The output impedance (at most 454.4 ohm) and the
settling time (at most 3.6724 us) stay inside their rows (500 ohm and 5 us). The supply current
follows the PTAT bias up to 95.885 uA at fast_hot_low. Its 100 uA row is set at tt alone.

### Level shifter (ls, schematic)

| Corner | out_high_v | t_rise_ns | t_fall_ns | idd_low_na | idd_high_na | out_dvdd0_v | out_end_v | outb_dvdd0_frac | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt (reference) | 3.3 | 1.0901 | 1.4853 | 0.0010036 | 0.0037485 | 7.237e-10 | 7.237e-10 | 1 | |
| slow_hot | 3 | 2.1803 | 2.6167 | 0.067292 | 0.2612 | 8.3127e-08 | 8.3127e-08 | 1 | met |
| fast_cold | 3.6 | 0.66782 | 0.96079 | 0.0044323 | 0.022052 | 4.058e-09 | 0.081777 | 1 | met |
| fast_hot_low | 3 | 1.2393 | 1.7859 | 0.72206 | 2.2161 | 4.924e-07 | 4.924e-07 | 1 | met |
| fast_wcs | 3.3 | 0.87148 | 1.2669 | 0.01025 | 0.042684 | 8.3886e-09 | 8.3886e-09 | 1 | met |
| slow_bcs | 3.3 | 1.4059 | 1.793 | 0.0001276 | 0.00037615 | 6.1606e-11 | 6.1606e-11 | 1 | met |

The shifter switches to the full AVDD at every crossing, and its delays to out stay under 2.7 ns
against the 5 ns rows. Two figures move far from tt while staying inside their rows. At fast_cold, out is
still at 0.081777 V 100 s after DVDD falls from a high state (row 0.1 V, 7.237e-10 V at tt), since
only leakage pulls it down at -40 C. At fast_hot_low the static current with in high is 2.2161 nA
(row 5 nA).

### Gain stage (cccii4, schematic)

The bench needs a code, and the run without `--at` failed at every corner (see Misses). The table
comes from runs at codes 4 and 8, the codes of its row cccii4_ib_balance (dib_abs_na at most 60 nA).

| Corner | Code | rx4_kohm | k_r1 | dib_abs_na | ezp_na | ezn_na | ex_na | Result |
|---|---|---|---|---|---|---|---|---|
| tt (reference) | 4 | 18.901 | 2.9627 | 24.536 | -25.238 | 29.198 | 26.014 | |
| tt (reference) | 8 | 11.526 | 4.8587 | 44.038 | -18.467 | -4.0575 | 19.794 | |
| slow_hot | 4 | 19.142 | 2.9255 | 22.507 | -9.1091 | -7.8688 | 9.893 | met |
| slow_hot | 8 | 11.693 | 4.7894 | 42.601 | 16.059 | 29.168 | -14.912 | met |
| fast_cold | 4 | 18.707 | 2.9935 | 26.457 | -56.661 | 90.486 | 57.678 | met |
| fast_cold | 8 | 11.518 | 4.862 | 46.894 | -76.819 | 111.58 | 78.634 | met |
| fast_hot_low | 4 | 18.392 | 3.0448 | 23.026 | -46.585 | 51.791 | 47.717 | met |
| fast_hot_low | 8 | 11.19 | 5.0046 | 39.872 | -45.446 | 31.628 | 47.161 | met |
| fast_wcs | 4 | 18.462 | 3.0333 | 24.789 | -45.512 | 62.736 | 46.43 | met |
| fast_wcs | 8 | 11.256 | 4.9751 | 44.221 | -52.944 | 52.289 | 54.544 | met |
| slow_bcs | 4 | 19.348 | 2.8943 | 24.572 | -6.6291 | -0.79873 | 7.2845 | met |
| slow_bcs | 8 | 11.802 | 4.7448 | 44.756 | 12.786 | -53.493 | -11.68 | met |

RX4 and R1/RX4 stay within 3.1 % of tt, and the IB imbalance stays under 60 nA (46.894 nA at
fast_cold code 8 is the highest). The DC errors at zp, zn and x are not judged, but they move far
with fast transistors. The largest is ezn_na = 111.58 nA at fast_cold code 8, against -4.0575 nA
at tt.

## Commands

Every run was made from the project's root after `export PATH=$PWD/build/venv/bin:$PATH`, one
command at a time.

```
# block benches and core_loop at their default (cccii, cccii4 and core_loop failed, see Misses)
signoff sim crossings/vsine_crossings.toml cccii --corner slow_hot --samples 0 -j 2 --out build/signoff/cross_cccii_slow_hot
signoff sim crossings/vsine_crossings.toml cccii --corner fast_cold --samples 0 -j 2 --out build/signoff/cross_cccii_fast_cold
signoff sim crossings/vsine_crossings.toml cccii --corner fast_hot_low --samples 0 -j 2 --out build/signoff/cross_cccii_fast_hot_low
signoff sim crossings/vsine_crossings.toml cccii --corner fast_wcs --samples 0 -j 2 --out build/signoff/cross_cccii_fast_wcs
signoff sim crossings/vsine_crossings.toml cccii --corner slow_bcs --samples 0 -j 2 --out build/signoff/cross_cccii_slow_bcs
signoff sim crossings/vsine_crossings.toml cccii4 --corner slow_hot --samples 0 -j 2 --out build/signoff/cross_cccii4_slow_hot
signoff sim crossings/vsine_crossings.toml cccii4 --corner fast_cold --samples 0 -j 2 --out build/signoff/cross_cccii4_fast_cold
signoff sim crossings/vsine_crossings.toml cccii4 --corner fast_hot_low --samples 0 -j 2 --out build/signoff/cross_cccii4_fast_hot_low
signoff sim crossings/vsine_crossings.toml cccii4 --corner fast_wcs --samples 0 -j 2 --out build/signoff/cross_cccii4_fast_wcs
signoff sim crossings/vsine_crossings.toml cccii4 --corner slow_bcs --samples 0 -j 2 --out build/signoff/cross_cccii4_slow_bcs
signoff sim crossings/vsine_crossings.toml dac --corner slow_hot --samples 0 -j 2 --out build/signoff/cross_dac_slow_hot
signoff sim crossings/vsine_crossings.toml dac --corner fast_cold --samples 0 -j 2 --out build/signoff/cross_dac_fast_cold
signoff sim crossings/vsine_crossings.toml dac --corner fast_hot_low --samples 0 -j 2 --out build/signoff/cross_dac_fast_hot_low
signoff sim crossings/vsine_crossings.toml dac --corner fast_wcs --samples 0 -j 2 --out build/signoff/cross_dac_fast_wcs
signoff sim crossings/vsine_crossings.toml dac --corner slow_bcs --samples 0 -j 2 --out build/signoff/cross_dac_slow_bcs
signoff sim crossings/vsine_crossings.toml vcm --corner slow_hot --samples 0 -j 2 --out build/signoff/cross_vcm_slow_hot
signoff sim crossings/vsine_crossings.toml vcm --corner fast_cold --samples 0 -j 2 --out build/signoff/cross_vcm_fast_cold
signoff sim crossings/vsine_crossings.toml vcm --corner fast_hot_low --samples 0 -j 2 --out build/signoff/cross_vcm_fast_hot_low
signoff sim crossings/vsine_crossings.toml vcm --corner fast_wcs --samples 0 -j 2 --out build/signoff/cross_vcm_fast_wcs
signoff sim crossings/vsine_crossings.toml vcm --corner slow_bcs --samples 0 -j 2 --out build/signoff/cross_vcm_slow_bcs
signoff sim crossings/vsine_crossings.toml ls --corner slow_hot --samples 0 -j 2 --out build/signoff/cross_ls_slow_hot
signoff sim crossings/vsine_crossings.toml ls --corner fast_cold --samples 0 -j 2 --out build/signoff/cross_ls_fast_cold
signoff sim crossings/vsine_crossings.toml ls --corner fast_hot_low --samples 0 -j 2 --out build/signoff/cross_ls_fast_hot_low
signoff sim crossings/vsine_crossings.toml ls --corner fast_wcs --samples 0 -j 2 --out build/signoff/cross_ls_fast_wcs
signoff sim crossings/vsine_crossings.toml ls --corner slow_bcs --samples 0 -j 2 --out build/signoff/cross_ls_slow_bcs
signoff sim crossings/vsine_crossings.toml buf_stb --corner slow_hot --samples 0 -j 2 --out build/signoff/cross_buf_stb_slow_hot
signoff sim crossings/vsine_crossings.toml buf_stb --corner fast_cold --samples 0 -j 2 --out build/signoff/cross_buf_stb_fast_cold
signoff sim crossings/vsine_crossings.toml buf_stb --corner fast_hot_low --samples 0 -j 2 --out build/signoff/cross_buf_stb_fast_hot_low
signoff sim crossings/vsine_crossings.toml buf_stb --corner fast_wcs --samples 0 -j 2 --out build/signoff/cross_buf_stb_fast_wcs
signoff sim crossings/vsine_crossings.toml buf_stb --corner slow_bcs --samples 0 -j 2 --out build/signoff/cross_buf_stb_slow_bcs
signoff sim crossings/vsine_crossings.toml core_loop --corner slow_hot --samples 0 -j 2 --out build/signoff/cross_core_loop_slow_hot
signoff sim crossings/vsine_crossings.toml core_loop --corner fast_cold --samples 0 -j 2 --out build/signoff/cross_core_loop_fast_cold
signoff sim crossings/vsine_crossings.toml core_loop --corner fast_hot_low --samples 0 -j 2 --out build/signoff/cross_core_loop_fast_hot_low
signoff sim crossings/vsine_crossings.toml core_loop --corner fast_wcs --samples 0 -j 2 --out build/signoff/cross_core_loop_fast_wcs
signoff sim crossings/vsine_crossings.toml core_loop --corner slow_bcs --samples 0 -j 2 --out build/signoff/cross_core_loop_slow_bcs

# the benches that need a code, at the end codes (cccii, core_loop) and at the codes of its row (cccii4)
signoff sim crossings/vsine_crossings.toml cccii --corner slow_hot --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_cccii_slow_hot_code
signoff sim crossings/vsine_crossings.toml cccii --corner fast_cold --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_cccii_fast_cold_code
signoff sim crossings/vsine_crossings.toml cccii --corner fast_hot_low --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_cccii_fast_hot_low_code
signoff sim crossings/vsine_crossings.toml cccii --corner fast_wcs --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_cccii_fast_wcs_code
signoff sim crossings/vsine_crossings.toml cccii --corner slow_bcs --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_cccii_slow_bcs_code
signoff sim crossings/vsine_crossings.toml core_loop --corner slow_hot --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_core_loop_slow_hot_code
signoff sim crossings/vsine_crossings.toml core_loop --corner fast_cold --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_core_loop_fast_cold_code
signoff sim crossings/vsine_crossings.toml core_loop --corner fast_hot_low --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_core_loop_fast_hot_low_code
signoff sim crossings/vsine_crossings.toml core_loop --corner fast_wcs --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_core_loop_fast_wcs_code
signoff sim crossings/vsine_crossings.toml core_loop --corner slow_bcs --samples 0 --at code=0,15 -j 2 --out build/signoff/cross_core_loop_slow_bcs_code
signoff sim crossings/vsine_crossings.toml cccii4 --corner slow_hot --samples 0 --at code=4,8 -j 2 --out build/signoff/cross_cccii4_slow_hot_code
signoff sim crossings/vsine_crossings.toml cccii4 --corner fast_cold --samples 0 --at code=4,8 -j 2 --out build/signoff/cross_cccii4_fast_cold_code
signoff sim crossings/vsine_crossings.toml cccii4 --corner fast_hot_low --samples 0 --at code=4,8 -j 2 --out build/signoff/cross_cccii4_fast_hot_low_code
signoff sim crossings/vsine_crossings.toml cccii4 --corner fast_wcs --samples 0 --at code=4,8 -j 2 --out build/signoff/cross_cccii4_fast_wcs_code
signoff sim crossings/vsine_crossings.toml cccii4 --corner slow_bcs --samples 0 --at code=4,8 -j 2 --out build/signoff/cross_cccii4_slow_bcs_code

# the tt references
signoff sim signoff/vsine_blocks.toml cccii --corner tt --samples 0 -j 2 --out build/signoff/cross_ref_cccii
signoff sim signoff/vsine_blocks.toml cccii4 --corner tt --samples 0 -j 2 --out build/signoff/cross_ref_cccii4
signoff sim signoff/vsine_blocks.toml dac --corner tt --samples 0 -j 2 --out build/signoff/cross_ref_dac
signoff sim signoff/vsine_blocks.toml vcm --corner tt --samples 0 -j 2 --out build/signoff/cross_ref_vcm
signoff sim signoff/vsine_blocks.toml ls --corner tt --samples 0 -j 2 --out build/signoff/cross_ref_ls

# the whole oscillator at the frequency extremes
signoff sim crossings/vsine_crossings.toml osc --corner f_lowest --samples 0 --at code=15 -j 2 --out build/signoff/cross_osc_f_lowest
signoff sim crossings/vsine_crossings.toml osc --corner f_highest --samples 0 --at code=0 -j 2 --out build/signoff/cross_osc_f_highest

# core_loop and osc again on the circuit of item 43 (the core_loop table above)
signoff sim crossings/vsine_crossings.toml core_loop --corner slow_hot,fast_cold,fast_hot_low,fast_wcs,slow_bcs --samples 0 --at code=0,15 -j 2 --out build/signoff/cross2_core_loop
signoff sim crossings/vsine_crossings.toml osc --corner f_lowest --samples 0 --at code=15 -j 1 --out build/signoff/cross2_osc_f_lowest
signoff sim crossings/vsine_crossings.toml osc --corner f_highest --samples 0 --at code=0 -j 1 --out build/signoff/cross2_osc_f_highest

# the ends of passives against transistors: core_loop at each corner at codes 0 and 15, and osc
signoff sim crossings/vsine_crossings.toml core_loop --corner slow_bcs_cold --samples 0 --at code=0,15 -j 2 --out build/signoff/cross4_core_loop_slow_bcs_cold
signoff sim crossings/vsine_crossings.toml core_loop --corner fast_wcs --samples 0 --at code=0,15 -j 2 --out build/signoff/cross4_core_loop_fast_wcs
signoff sim crossings/vsine_crossings.toml core_loop --corner fast_wcs_hot_low --samples 0 --at code=0,15 -j 2 --out build/signoff/cross4_core_loop_fast_wcs_hot_low
signoff sim crossings/vsine_crossings.toml core_loop --corner fast_wcs_hot --samples 0 --at code=0,15 -j 2 --out build/signoff/cross4_core_loop_fast_wcs_hot
signoff sim crossings/vsine_crossings.toml osc --corner fast_wcs_hot --samples 0 --at code=0,15 -j 2 --out build/signoff/cross4_osc_fast_wcs_hot

# osc again on the amplitude loop of items 47 to 49 (the figures of the table above)
signoff sim crossings/vsine_crossings.toml osc --corner f_lowest --samples 0 --at code=15 -j 1 --out build/signoff/cross3_osc_f_lowest
signoff sim crossings/vsine_crossings.toml osc --corner f_highest --samples 0 --at code=0 -j 1 --out build/signoff/cross3_osc_f_highest
```

## Misses

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| osc (extracted) | f_highest, code 0 | thd_pct = 2.1945 | at most 2 |
| core_loop (extracted) | fast_wcs, code 15 | tail_ratio = 3.0441 (2.95 with 10 uA into IREF) | 2.0 to 3.0 |
| core_loop (extracted) | slow_bcs_cold, code 0 | tail_ratio = 1.67 | 2.0 to 3.0 |
| core_loop (extracted) | slow_bcs_cold, code 15 | tail_ratio = 1.82 | 2.0 to 3.0 |
| core_loop (extracted) | fast_wcs_hot_low, code 15 | tail_ratio = 3.05 | 2.0 to 3.0 |
| core_loop (extracted) | fast_wcs_hot, codes 0 and 15 | tail_ratio = 3.27 and 3.29 | 2.0 to 3.0 |
| osc (extracted) | fast_wcs_hot, codes 0 and 15 | code 0 not settled, t90_us = 52.26 at code 15 | steady, at most 40 |
| cccii (schematic) | slow_hot, code 15 | zmis_pct = 1.0661 | at most 1 |
| cccii (schematic) | fast_cold, code 0 | zmis_pct = 1.0707 | at most 1 |
| cccii (schematic) | fast_cold, code 15 | zmis_pct = 1.2309 | at most 1 |
| cccii (schematic) | fast_hot_low, code 0 | zmis_pct = 1.1575 | at most 1 |
| cccii (schematic) | fast_hot_low, code 15 | zmis_pct = 1.3227 | at most 1 |
| cccii (schematic) | fast_wcs, code 0 | zmis_pct = 1.0325 | at most 1 |
| cccii (schematic) | fast_wcs, code 15 | zmis_pct = 1.1906 | at most 1 |
| dac (schematic) | slow_hot | i4tail_ua = 2.7847, 6.2 % under scaled tt | within 5 % of scaled tt |
| dac (schematic) | fast_cold | i4tail_ua = 1.8731, 7.7 % over scaled tt | within 5 % of scaled tt |
| dac (schematic) | fast_hot_low | i4tail_ua = 2.8037, 5.6 % under scaled tt | within 5 % of scaled tt |

The runs of cccii, cccii4 and core_loop without `--at` failed at all five corners (15 runs). Each
printed `ngspice: ERROR: fatal error in ngspice, exit(1)` and no figure, and each run.log reads
`Undefined parameter [code]`. The crossings configuration has no rows, so no code is set for these
benches unless the command gives one. Their figures above come from the runs with `--at`.

The misses are listed in signoff/pending: the start-up at f_lowest and at fast_wcs_hot and the
tail ratio under crossings, and the Z match under the cccii_z_match row.
