vsine: cases of the second plan review that held
================================================

Each case below was read against the plan and then run in the schematic; it held, so it stays a
rule of the design until a run shows it closed. Figures are from schematic runs at the typical
corner (tt, 3.3 V, 27 C) unless a line says otherwise.

BIAS_EN rising while OSC_EN is already high
-------------------------------------------
The hold on C1..C3 (and y4) and the AGC preset act only while the internal enable is low, and the
internal enable is OSC_EN AND BIAS_EN: when BIAS_EN rises with OSC_EN high both end at once, while
C_DC is still empty and COIL far from VCM. The enable_seq bench runs this first power-up (C_DC at
0 V, OSC_EN high, BIAS_EN rising): at code 0 the core ends in a slow, large mode (0.45 MHz, about
1 V at the coil) instead of the 1.34 MHz, 200 mV oscillation, and at code 15 the simulator stops
on its time step. A COIL-settled latch (a +-45 mV window on COIL, held 5 us, gating the internal
enable) was tried in a design run and did not remove the large mode, so the cause reaches past the
missing preset: the charging transient throws the core into its second mode, which the AGC cannot
leave. Rules: the internal enable waits until BIAS_EN and OSC_EN are high and COIL has settled;
the core has one mode only, from any state. Still open; listed in signoff/pending
(enable_seq_function, enable_seq_ready).

The gain stage's offset reaches the sections as DC
--------------------------------------------------
The DC loop turns any input offset of CCCII4 (with the imbalance of its IB sources times R1)
into a DC part of i3, which biases every sinh section off centre and makes HD2 that the AGC
cannot remove. In the first cut the systematic part dominated: the Z mirrors' gain errors put
about -75 nA of DC on i3 at code 0. With the Z copies cascoded (gates at x) the DC of i3 is
about -6 nA at code 0 and +4 nA at code 15 against about 150 nA of signal, and THD over 32 cycles
is 0.21% and 0.45% (osc bench). The random part is what the mismatch rows of the osc bench show
(thd_mismatch, 8 samples). Rule: budget the gain stage's offset with its source imbalance at
about 1 mV (1 sigma) and keep the chain's systematic DC error below it; the y4 pole gives way
within the excess-phase budget, not the offset.
