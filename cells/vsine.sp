* vsine: top level and its passives

* C1..C3, R1 and R_L, outside the drawn core. The loop bench takes the same
* subcircuit, so the loop it opens is the one that runs here.
.subckt vsine_tank y1 y2 y3 y4 zp4 vcm avss
* C1..C3: 4.37 pF each, 54.0 um square cap_cmim; top plate (PLUS) on the y node, bottom plate
* on vcm. Sized on the extracted core so that the osc bench clears 2.8 MHz at slow code 15 and
* keeps clear of 1.4 MHz at fast code 0
XC1 y1 vcm cap_cmim w=54.0u l=54.0u
XC2 y2 vcm cap_cmim w=54.0u l=54.0u
XC3 y3 vcm cap_cmim w=54.0u l=54.0u
* R1: 56 kohm rppd (110 um at 0.5 um). With the 210 to 230 fF at y4 it makes a pole near 13 MHz;
* a lower R1 speeds that pole but raises the critical IB4 faster than in proportion, because
* CCCII4 leaves weak inversion
XR1 y4 vcm avss rppd w=0.5u l=110u b=0
* R_L: 360 kohm rppd (692 um at 0.5 um): BUF_IN = vcm + zp4 R_L. The AGC sets the coil's
* amplitude, so R_L sets the core's own signal level: 0.55 uA at zp4 for 200 mV, which keeps
* CCCII4 within its linear range and clear of its limit (0.6 to 0.9 IB4 over the codes)
XRL zp4 vcm avss rppd w=0.5u l=692u b=0
.ends vsine_tank

* vsine: the top. The core, C1..C3 (cap_cmim), R1 and R_L (rppd), the ib4 capacitor, the AGC, the
* ready circuit and the internal enable, the coil buffer, the VCM source and six level shifters.
* vi3 is a 0 V probe on the wire from zp3 to y4 (a wire in the layout).
* Not a leaf cell: the benches .include it after cells/vsine_core.sp.
.subckt vsine AVDD AVSS DVDD IREF CODE0 CODE1 CODE2 CODE3 BIAS_EN OSC_EN COIL

* controls: DVDD logic to AVDD levels
xls0 CODE0   b0 b0b DVDD AVDD AVSS vsine_ls
xls1 CODE1   b1 b1b DVDD AVDD AVSS vsine_ls
xls2 CODE2   b2 b2b DVDD AVDD AVSS vsine_ls
xls3 CODE3   b3 b3b DVDD AVDD AVSS vsine_ls
xls4 BIAS_EN be beb DVDD AVDD AVSS vsine_ls
xls5 OSC_EN  oe oeb DVDD AVDD AVSS vsine_ls

xcore y1 y2 y3 y4 zp3 zp4 IREF b0 b1 b2 b3 be ib4 i4tail ivcm iagc ibuf vcm AVDD AVSS vsine_core

* ib4's ripple pole: 2 pF on CCCII4's input diode (gm about 10 uS at 1 uA), 750 kHz, with the
* AGC's own Cp the second pole on the 2 f0 ripple
XCB4 ib4 AVSS cap_cmim w=36.5u l=36.5u

* ready: bias and COIL settled after BIAS_EN; stl (COIL settled for 3 us) also ends the AGC's
* hold after a release
xrdy COIL vcm be beb rdy stl AVDD AVSS vsine_ready

* internal enable: oei = OSC_EN AND BIAS_EN AND rdy, which releases the AGC from its standby level
XMA1 oen oe  na   AVSS sg13_hv_nmos w=1u l=0.5u ng=1
XMA2 na  be  nr   AVSS sg13_hv_nmos w=1u l=0.5u ng=1
XMA3 nr  rdy AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1
XMA4 oen oe  AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XMA5 oen be  AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XMA6 oen rdy AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XMA7 oei oen AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1
XMA8 oei oen AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1
* estimated wire loads of the internal enable
Cwoen oen AVSS 2f
Cwoei oei AVSS 5f

xtank y1 y2 y3 y4 zp4 vcm AVSS vsine_tank

* the probe of i3 (zp3 -> y4)
vi3 zp3 y4 0

xvcm vcm be ivcm AVDD AVSS vsine_vcm
xagc COIL vcm i4tail ib4 oei stl be b3 b3b iagc AVDD AVSS vsine_agc
xbuf zp4 COIL be ibuf AVDD AVSS vsine_buf
.ends vsine
