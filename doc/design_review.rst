vsine: cases of the second plan review that held
================================================

Each case below was read against the plan and then checked in the schematic at the typical
corner; it held, so it stays a rule of the design until a run shows it closed.

BIAS_EN rising while OSC_EN is already high
-------------------------------------------
The hold on C1..C3 (and y4) and the AGC preset act only while the internal enable is low. The
internal enable is OSC_EN AND BIAS_EN, so when BIAS_EN rises with OSC_EN high both end at once,
while COIL is still far from VCM (C_DC charges for tens of microseconds). The fast attack then
takes IB4 to zero and the core must start from whatever is left. Rule: release the internal
enable only when BIAS_EN and OSC_EN are high and COIL has settled to VCM; a bench runs that
sequence. Not built yet; listed in signoff/pending.

The gain stage's offset reaches the sections as DC
--------------------------------------------------
The DC loop turns any input offset of CCCII4 (including the imbalance of its IB sources times
R1) into a DC part of i3, which biases every sinh section off centre and makes HD2 that the AGC
cannot remove. In the schematic the systematic part (the Z mirrors' gain errors) is already larger
than the random one: i3 carries about -75 nA of DC at code 0. Rule: budget the gain stage's offset
with its source imbalance at about 1 mV (1 sigma) and the systematic DC error of the chain to the
same level; the Y4 pole limit gives way within the excess-phase budget, not the offset.
