# vsine datasheet: tunable 1.4 to 2.8 MHz sine source for inductive position sensors

vsine is an analog IP block for IHP SG13G2 (sg13_hv MOS, AVDD 3.0 to 3.6 V, -40 to 125 C) that
drives the excitation coil of an inductive position sensor with a sine of 200 mV peak. You set its
frequency with a 4-bit code, untrimmed, so that the range 1.4 to 2.8 MHz is covered at every
corner. An amplitude loop holds the coil's amplitude, and a class-AB buffer drives the coil
through your DC-blocking capacitor.

Every figure below names the run that made it and its view: **extracted** (the drawn core
vsine_core from its extracted layout, the other cells from their schematics), **schematic**, or
**model** (models/vsine.va with its parameters from block simulations). Unless a line says
otherwise the runs are those of `signoff run` on signoff/vsine.toml made by `.ci/run` on a clean
clone (README, Results); the corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs
passives) and fast (ff, 3.6 V, 125 C, bcs passives), and "mismatch" is the 8 locked samples at
tt.

## What it is

Three cascaded current-mode low-pass sections, each a translinear class-AB CCCII in weak inversion
with a grounded X terminal and a cap_cmim capacitor, and an inverting CCCII gain stage with R1,
close a loop that oscillates where each section turns 60 degrees. The sections' bias IB(code)
sets the frequency; the gain stage's bias IB4 sets the oscillation condition and is steered by
the amplitude loop. PTAT bias keeps RX = U_T/(2 IB), and so the frequency, flat in temperature.

```
 CODE[3:0] BIAS_EN OSC_EN (DVDD)        IREF (10 uA PTAT, sunk by the IP)
     |        |      |                    |
 [level shifters] --> [bias DAC] -- IB(code) --> 3 sections --> gain stage --> R_L --> BUF_IN
                              +-- I4TAIL --> [amplitude loop] -- IB4 --^
 BUF_IN -> [class-AB buffer] -> COIL -> C_DC -> coil
                                  +--> [amplitude loop: full-wave detector, PI, steering]
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply and ground |
| DVDD | supply | 1.08 to 1.32 V | supply of the control inputs' logic |
| IREF | input | about 0.8 V | 10 uA PTAT reference current, sunk by the IP |
| CODE0..CODE3 | input | DVDD logic | frequency code, CODE3 the most significant bit |
| BIAS_EN | input | DVDD logic | high: bias, VCM and buffer on |
| OSC_EN | input | DVDD logic | high (with BIAS_EN): the oscillator runs |
| COIL | output | VCM +- 200 mV | drives the coil through your C_DC |

## Modes

| Mode | BIAS_EN | OSC_EN | What runs | Supply current (AVDD + DVDD) |
|---|---|---|---|---|
| off | low | any | nothing but the level shifters' leakage; IREF still draws its 10 uA | 11.6 uA, 10 uA of it the reference (sequence, tt, run 1, its operating point, extracted) |
| standby | high | low | bias, VCM, buffer (COIL at VCM), sections at their operating point, IB4 at its floor | 0.69 mA at code 0, 0.73 mA at code 15 (osc, tt, before the release, extracted) |
| running | high | high | everything | 1.05 mA at code 0, 0.78 mA at code 15 (osc, tt, last 20 us, extracted; the spec's row: 0.763 mA at tt code 15 in the check run on bea73ea, 2.5 mA allowed) |

Standby holds the sections at their own operating point, the amplitude loop at its floor and COIL
at VCM (plus the core's offset through R_L, up to 253 mV over the 8 samples at tt code 15, ready, extracted), so the release starts
from a settled state. The internal enable waits after BIAS_EN, whatever the order of BIAS_EN and
OSC_EN, for the bias (a 15 us timer) and for COIL to be still for 3 us: within VCM +-0.5 V and
with a slope under 30 to 40 mV/us at tt (15 to 20 at slow, 70 or more at fast; scratch runs of the
ready cell alone with COIL ramps, schematic). Over the 8 mismatch samples this took 16.1 to 18.2 us
from BIAS_EN at tt, code 15 (ready, extracted). If COIL is still moving when the oscillator is
released (a standby that something disturbed), the amplitude loop stays at its preset until COIL
has settled, so that its detector does not read COIL's move as amplitude.

## Application circuit

COIL drives a 100 nF C_DC in series with the coil: 22 uH with 18.43 ohm and 5 pF across it; the
pin sees 5 pF. These are the benches' loads (benches/osc.sp), and every figure below is taken
with them. Tie IREF to a source that delivers 10 uA x T/300.15 K into the pin; the benches use
one with 10 Mohm and 5 pF at the pin.

## Electrical characteristics

Over the three corners (tt, slow, fast) and, where named, the 8 mismatch samples at tt; min, typ
(tt) and max, extracted core unless the view says otherwise. The figures are from the check run
on bea73ea (README, Results), with 10 uA x T/300.15 K into IREF.

| Parameter | Conditions | Min | Typ | Max | Limit | Run, view |
|---|---|---|---|---|---|---|
| Frequency, code 0 | corners | 0.828 MHz | 1.014 MHz | 1.230 MHz | at most 1.4 MHz | osc, extracted |
| Frequency, code 0 | mismatch | 0.967 MHz | | 1.069 MHz | at most 1.4 MHz | osc, extracted |
| Frequency, code 15 | corners | 2.847 MHz | 3.499 MHz | 4.100 MHz | at least 2.8 MHz | osc, extracted |
| Frequency, code 15 | mismatch | 3.375 MHz | | 3.663 MHz | at least 2.8 MHz | osc, extracted |
| Coil amplitude (peak) | corners, both codes | 180.7 mV | 199.5 mV | 219.5 mV | 150 to 250 mV | osc, extracted |
| Coil amplitude (peak) | mismatch, both codes | 181.0 mV | | 224.5 mV | 150 to 250 mV | osc, extracted |
| THD of i3, 32 cycles | corners, both codes | 0.47% | 0.69% (code 0) | 1.65% (slow, code 0) | at most 2% | osc, extracted |
| THD of i3, 32 cycles | mismatch | 0.23% | | 1.99% (code 0, sample 6) | at most 2% | osc, extracted |
| THD of i3, 32 cycles | ss, bcs passives, 3.0 V, -40 C | 0.54% (code 15) | | **2.36%** (code 0; open) | at most 2% | osc of signoff/vsine_crossed.toml, extracted |
| Start-up, OSC_EN to 90..110% | corners, both codes | 32.1 us | 37.2 us (code 0) | 37.3 us | at most 40 us | osc, extracted |
| First power-up, BIAS_EN to 90..110% | tt, code 0 | | 56.8 us | | at most 100 us | sequence, extracted |
| Supply current, running | tt, code 15 | | 0.76 mA | | at most 2.5 mA | osc, extracted |
| Amplitude loop phase margin | corners, both codes | 47.5 deg (slow, code 15) | 57.2 deg (code 0) | 63.2 deg (fast, code 15) | at least 45 deg | agc_stb, extracted |
| Buffer phase margin, with the coil | corners | 64.5 deg | 72.2 deg | 78.3 deg | at least 45 deg | buf_stb, schematic buffer |
| IB4 ripple at 2 f0 | corners, both codes | 0.0055% | 0.56% (code 0) | 0.96% | at most 1% | osc, extracted |
| Release kick of i3 | corners, both codes | 0.21 | 0.83 (code 0) | 1.11 | at most 1.5 | osc, extracted |
| Frequency at code 0 / code 15 | corners | 0.796 / 2.828 MHz | 1.027 / 3.487 MHz | 1.272 / 4.092 MHz | as the frequency | model_range, model |
| Start-up over 8 start phases | corners, end codes | 23.4 us | 24.2 us | 25.2 us (slow) | at most 40 us | model_range, model |
| THD of i3, 256 cycles | corners, end codes | 0.17% | 0.26% | 0.32% | at most 2% | model_range, model |

## Code table

f against code at each corner: the whole oscillator on the extracted core, shortened to 20 us
with a kick at the release, and the model with parameters from block simulations at the same
corner (model bench, signoff run on 3a27a6f). A transistor run whose periods over 12 to 20 us
still drift by more than 0.5% gives no figure ("not steady"): at slow every code but 13 is still
settling by then, at tt code 15. The osc bench's settled runs give the end codes at every corner
(Electrical characteristics).

Frequency in MHz; transistors: the extracted core, shortened runs; model: models/vsine.va.

| CODE | tt transistors | tt model | slow transistors | slow model | fast transistors | fast model |
|---|---|---|---|---|---|---|
| 0 | 0.988 | 1.027 | not steady | 0.796 | 1.205 | 1.268 |
| 1 | 1.212 | 1.277 | not steady | 0.990 | 1.487 | 1.571 |
| 2 | 1.443 | 1.508 | not steady | 1.173 | 1.775 | 1.846 |
| 3 | 1.672 | 1.722 | not steady | 1.345 | 2.055 | 2.097 |
| 4 | 1.890 | 1.921 | not steady | 1.507 | 2.311 | 2.329 |
| 5 | 2.091 | 2.106 | not steady | 1.659 | 2.536 | 2.543 |
| 6 | 2.274 | 2.280 | not steady | 1.804 | 2.739 | 2.743 |
| 7 | 2.442 | 2.444 | not steady | 1.941 | 2.924 | 2.929 |
| 8 | 2.598 | 2.599 | not steady | 2.070 | 3.096 | 3.104 |
| 9 | 2.744 | 2.745 | not steady | 2.195 | 3.258 | 3.268 |
| 10 | 2.883 | 2.884 | not steady | 2.313 | 3.412 | 3.423 |
| 11 | 3.016 | 3.015 | not steady | 2.424 | 3.559 | 3.568 |
| 12 | 3.142 | 3.140 | not steady | 2.531 | 3.699 | 3.706 |
| 13 | 3.263 | 3.259 | 2.714 | 2.634 | 3.833 | 3.837 |
| 14 | 3.374 | 3.373 | not steady | 2.733 | 3.962 | 3.960 |
| 15 | not steady | 3.481 | not steady | 2.827 | 4.086 | 4.077 |

![f against code](f_code.png)

The model runs up to 5.6% above the transistors at codes 0 to 3 at tt and fast (their frequency
falls with the core's swing, which the model's AC-fitted excess phase does not follow; design
notes, item 54), and within 1.7% from code 4 up. At slow only code 13 gives a transistor
figure, and the model lies 2.9% under it.

## Start-up and recovery

After the release the envelope overshoots once and the amplitude loop settles it; t90 is the
time from the OSC_EN edge until every coil cycle stays within 90 to 110% of its final amplitude.

![start-up envelope](startup.png)

Recovery from large events (sequence bench, extracted; t90 from the event into 90..110% for good; check run on bea73ea):

| Event | tt | slow | fast |
|---|---|---|---|
| first power-up, code 0 / code 15 (from BIAS_EN, C_DC empty) | 56.8 / 55.1 us | 56.2 / 58.5 us | 52.1 / 53.7 us |
| a 20 us short of the coil, code 0 (from the end of the short) | 17.9 us | 18.8 us | 15.9 us |
| code step 0 -> 15 | 72.3 us | 17.0 us | 91.5 us |
| code step 15 -> 0 | 29.6 us | 19.7 us | 27.5 us |
| integrator forced to its maximum-IB4 end, code 15 | 40.8 us | 40.8 us | 41.8 us |
| release from standby with C1 0.5 V off VCM, code 15 | 43.7 us | 41.8 us | 45.6 us |

In the last case COIL falls 1.4 V at the release and settles over about 13 us (sequence, slow,
run 3, extracted); the amplitude
loop holds its preset until COIL has been still for 3 us, and then starts.

## Amplitude loop and buffer margins

![loop gains](loops.png)

The amplitude loop's gain is measured on the transistors by injecting seven tones of 1 mV at the
odd multiples of 25 kHz (25 to 325 kHz) in series with the steering gate while the oscillator
runs (agc_stb, extracted, check run on bea73ea); its crossover lies between 49 and 100 kHz
and its phase margin is 57.2 degrees at tt code 0, 50.7 at tt code 15, 49.4 and 47.5 at slow
codes 0 and 15, and 61.1 and 63.2 at fast. At tt with 3.0 V and -40 C, code 0, it is 48.4 degrees at 57.6
kHz (`signoff sim` with --at vdd=3.0 and temp=-40, C1..C3 then at 54.7 um). The plot below is from an earlier loop and
injection (CI run on 49881ef) until it is redrawn from a green run. The coil buffer's loop gain is an AC run of
the buffer with the coil, with the coil open and with it shorted (buf_stb, schematic buffer):
64.5 degrees or more in every case.

## Spectrum

![i3 spectrum](spectrum.png)

The spectrum of i3 (the third section's output current, the oscillator's own sine) over 32
cycles at tt (osc, extracted): HD2 and HD3 are the largest; THD 0.69% at code 0 and 0.49% at
code 15 in the check run on bea73ea (the plot is from the run on 49881ef, 0.73% at code 0). The
stretch goal of 0.5% at tt is met at code 15 and missed at code 0.

## Layout

![the drawn core](vsine_core_layout.png)

vsine_core (the four CCCIIs and the bias DAC, 262 x 601 um) is drawn by layout/vsine_core.py:
the sections and the gain stage each in a bank of their own, the DAC and IB mirrors
interdigitated, with dummies. C1..C3, R1, R_L and the ib4 capacitor are outside it. It is DRC
clean (the kit's KLayout deck), matches its schematic in LVS, and meets the kit's LU.b and
wide-metal spacing rules in the project's own script (largest N+ to tie distance 17.3 um).

## What is not met

Listed in signoff/pending with causes and attempts in doc/design-notes.md: the model's frequency
against the transistors (no figure with the present loop: its shortened transistor runs are not
steady at slow and fast, and one stops at tt); the block rows on RX, the sections' inner pole, Z match and one
saturation margin (16.3 mV at fast code 15); the start-up at the crossing of slow process with
125 C and 3.0 V at code 15 (48.9 us), and it also misses at code 0 there, and with slow
transistors at 3.6 V and -40 C at code 0; the start-up where fast hot transistors meet slow passives (ff, wcs, 3.6 V, 125 C:
52.3 us at code 15); the THD of 2.36% at code 0 where slow cold transistors at 3.0 V meet fast
passives, and the gain stage's IB balance, both from the sections' DC error; the start-up
overshoot at fast, where COIL reaches the gain stage's limit during the hold (5 to 7 times the
setpoint); and two cases not run: a coil short of 100 us, and a release while COIL still settles
from a large excursion. The last check run of the whole project, on bea73ea, was green with
these items listed (README, Results).
