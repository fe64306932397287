* vsine: the top. The core, C1..C3 (cap_cmim), R1 and R_L (rppd), the AGC, the coil buffer, the
* VCM source and six level shifters. vi3 is a 0 V probe on the wire from zp3 to y4.
* Not a leaf cell: the benches .include it after cells/vsine_core.sp.
.subckt vsine AVDD AVSS DVDD IREF CODE0 CODE1 CODE2 CODE3 BIAS_EN OSC_EN COIL

* controls: DVDD logic to AVDD levels
xls0 CODE0   b0 b0b DVDD AVDD AVSS vsine_ls
xls1 CODE1   b1 b1b DVDD AVDD AVSS vsine_ls
xls2 CODE2   b2 b2b DVDD AVDD AVSS vsine_ls
xls3 CODE3   b3 b3b DVDD AVDD AVSS vsine_ls
xls4 BIAS_EN be beb DVDD AVDD AVSS vsine_ls
xls5 OSC_EN  oe oeb DVDD AVDD AVSS vsine_ls

xcore y1 y2 y3 y4 zp3 zp4 IREF b0 b1 b2 b3 be beb oe oei ib4 i4tail ivcm iagc ibuf vcm COIL AVDD
+ AVSS vsine_core

* C1..C3: 5.4 pF each, 60 um square cap_cmim (1.5 fF/um2); top plate (PLUS) on the y node,
* bottom plate on vcm. Sized to centre the code range on the simulated frequencies: at 10 pF
* the loop-gain AC runs gave 0.86 and 2.03 MHz at the end codes (moderate inversion and excess
* phase: the ideal 1.1 and 4.1), at 5.4 pF 1.37 and 2.96, geometric centre 2.0 MHz
XC1 y1 vcm cap_cmim w=60u l=60u
XC2 y2 vcm cap_cmim w=60u l=60u
XC3 y3 vcm cap_cmim w=60u l=60u
* R1: 100 kohm rppd (192 um at 0.5 um, 260 ohm/sq). The loop needs R1/RX4 near 5 at code 0
* (excess phase lowers the critical gain below the ideal 8): the critical IB4 is about 0.8 uA at
* code 0 and 0.5 uA at code 15 (loop-gain AC runs at 5.4 pF); with the capacitance at y4 (about
* 190 fF) R1 makes a pole near 8.5 MHz, 9 degrees at code 0 and 18 at code 15 (same runs)
XR1 y4 vcm AVSS rppd w=0.5u l=192u b=0
* R_L: 360 kohm rppd (692 um at 0.5 um): BUF_IN = vcm + zp4 R_L. The AGC sets the coil's
* amplitude, so R_L sets the core's own signal level: 0.55 uA at zp4 for 200 mV, which keeps
* CCCII4 within its linear range and clear of its limit (at 180 kohm it ran at 2.5 IB4 at code 15)
XRL zp4 vcm AVSS rppd w=0.5u l=692u b=0
* the probe of i3 (zp3 -> y4)
vi3 zp3 y4 0

xvcm vcm be ivcm AVDD AVSS vsine_vcm
xagc COIL vcm i4tail ib4 oei be iagc AVDD AVSS vsine_agc
xbuf zp4 COIL be ibuf AVDD AVSS vsine_buf
.ends vsine
