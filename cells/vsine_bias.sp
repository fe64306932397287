* vsine_bias: bias distribution of vsine
*   ib1, ib2, ib3  IB(code) = (6 + 2*code) * Iu, Iu = 50 nA at 27 C (0.30 to 1.80 uA), PTAT
*   i4tail         (35 - code) * 0.114 uA at 27 C, PTAT (4.00 to 2.28 uA): 2.5 times the drawn
*                  core's critical IB4 at typical, into the AGC steering pair up to avdd - 0.6 V
*   ivcm, iagc, ibuf  10 uA PTAT each
* Controls are AVDD level. bias_en low: every output zero (the reference diode stays).
* osc_en low: ib1..ib3 and i4tail zero.
* Device w is the total width, split into ng fingers.
.subckt vsine_bias iref b0 b1 b2 b3 bias_en osc_en ib1 ib2 ib3 i4tail ivcm iagc ibuf avdd avss

* ---- enables (HV CMOS, no static current) ----
* benb = not bias_en; enob = not (bias_en and osc_en); eno = bias_en and osc_en
XIP1 benb bias_en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XIN1 benb bias_en avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
XIP2 enob bias_en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XIP3 enob osc_en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XIN2 enob bias_en nen avss sg13_hv_nmos w=1u l=0.45u ng=1
XIN3 nen osc_en avss avss sg13_hv_nmos w=1u l=0.45u ng=1
XIP4 eno enob avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XIN4 eno enob avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---- reference: 10 uA PTAT sunk by an NMOS diode in strong inversion ----
* 10 fingers of 2u/8u, 1 uA each (W/L = 0.25, about 17x the specific current, Vov ~0.3 V).
XMN0 iref iref avss avss sg13_hv_nmos w=20u l=8u ng=10
* Gate line vgm of every NMOS mirror: passed from iref by a transmission gate, grounded when
* bias_en is low (the reference diode itself keeps conducting the bench's reference).
XSN1 iref bias_en vgm avss sg13_hv_nmos w=1u l=0.45u ng=1
XSP1 iref benb vgm avdd sg13_hv_pmos w=1u l=0.45u ng=1
XSN2 vgm benb avss avss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- 10 uA PMOS rail: ivcm, iagc, ibuf and i4tail ----
* NMOS copy of the reference into a PMOS diode of 20 fingers of 3u/3u, 0.5 uA each
* (W/L = 1, Vov about 0.2 V so that i4tail keeps its value up to avdd - 0.6 V). XMN1 is 4%
* narrower than XMN0: its 1.6 V more VDS and the outputs' 1.6 V more VSD than the PMOS diode
* would otherwise put 4% on every 10 uA output.
XMN1 p10 vgm avss avss sg13_hv_nmos w=19.2u l=8u ng=10
XMP1 p10 p10 avdd avdd sg13_hv_pmos w=60u l=3u ng=20
XSP2 p10 bias_en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMPV ivcm p10 avdd avdd sg13_hv_pmos w=60u l=3u ng=20
XMPA iagc p10 avdd avdd sg13_hv_pmos w=60u l=3u ng=20
XMPB ibuf p10 avdd avdd sg13_hv_pmos w=60u l=3u ng=20
* i4tail: (35 - code) units of 0.75u/3.65u (0.114 uA each), 2.5 times the extracted core's
* critical IB4 at every code. Its gate line pt is passed from p10 and pulled to avdd when the
* oscillator is off (gate switching, no series switch in the fixed part).
XSP3 p10 enob pt avdd sg13_hv_pmos w=1u l=0.45u ng=1
XSP4 pt eno avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMT0 i4tail pt avdd avdd sg13_hv_pmos w=15u l=3.65u ng=20  $ 20 fixed units: the tail at code 15
* units added while their code bit is low: 1, 2, 4, 8
XMT1 t1 pt avdd avdd sg13_hv_pmos w=0.75u l=3.65u ng=1
XST1 i4tail b0 t1 avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMT2 t2 pt avdd avdd sg13_hv_pmos w=1.5u l=3.65u ng=2
XST2 i4tail b1 t2 avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMT3 t3 pt avdd avdd sg13_hv_pmos w=3u l=3.65u ng=4
XST3 i4tail b2 t3 avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMT4 t4 pt avdd avdd sg13_hv_pmos w=6u l=3.65u ng=8
XST4 i4tail b3 t4 avdd sg13_hv_pmos w=1u l=0.45u ng=1

* ---- DAC reference: THE SCALE CHOICE ----
* XMNS sets Iu: its width against the 20u of XMN0 (same L) is the reference mirror ratio,
* and Iu scales linearly with it. w=1.9u: 0.95 uA, 1.3 V more VDS than XMN0 and the two
* PMOS copies add about 5%, so 20 unit fingers of XMNU give Iu = 50 nA at 27 C.
XMNS ds vgm avss avss sg13_hv_nmos w=1.9u l=8u ng=1
XMPS ds ds avdd avdd sg13_hv_pmos w=6u l=3u ng=2
XSP5 ds bias_en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMPS2 du ds avdd avdd sg13_hv_pmos w=6u l=3u ng=2
* Unit rail: 20 fingers of the unit geometry 0.5u/20u (50 nA each, about 8x the specific
* current, Vov ~0.2 V; 10 um2 each for DNL well under 0.1 LSB at 1 sigma).
XMNU du du avss avss sg13_hv_nmos w=10u l=20u ng=20

* ---- DAC: 6 base units + 2, 4, 8, 16 switched units, Iu each, summed at dsum ----
XU00 dsum du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU01 dsum du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU02 dsum du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU03 dsum du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU04 dsum du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU05 dsum du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
* b0: 2 units
XU11 d0 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU12 d0 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XSB0 dsum b0 d0 avss sg13_hv_nmos w=1u l=0.45u ng=1
* b1: 4 units
XU13 d1 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU14 d1 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU15 d1 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU16 d1 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XSB1 dsum b1 d1 avss sg13_hv_nmos w=1u l=0.45u ng=1
* b2: 8 units
XU17 d2 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU18 d2 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU19 d2 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU20 d2 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU21 d2 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU22 d2 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU23 d2 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU24 d2 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XSB2 dsum b2 d2 avss sg13_hv_nmos w=1u l=0.45u ng=1
* b3: 16 units
XU25 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU26 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU27 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU28 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU29 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU30 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU31 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU32 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU33 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU34 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU35 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU36 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU37 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU38 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU39 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XU40 d3 du avss avss sg13_hv_nmos w=0.5u l=20u ng=1
XSB3 dsum b3 d3 avss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- DAC output mirror: PMOS diode and three matched copies ib1..ib3 ----
* The DAC sum enters the diode through XSNO, open when the oscillator is off; XSP6 then pulls
* the gate line to avdd. 5u/10u (50 um2) for the match of the copies at 0.3 uA (code 0); they
* keep their value down to avdd - 0.5 V.
XSNO pib eno dsum avss sg13_hv_nmos w=1u l=0.45u ng=1
XMPD pib pib avdd avdd sg13_hv_pmos w=5u l=10u ng=1
XSP6 pib eno avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMO1 ib1 pib avdd avdd sg13_hv_pmos w=5u l=10u ng=1
XMO2 ib2 pib avdd avdd sg13_hv_pmos w=5u l=10u ng=1
XMO3 ib3 pib avdd avdd sg13_hv_pmos w=5u l=10u ng=1
.ends vsine_bias
