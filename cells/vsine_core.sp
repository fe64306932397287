* vsine_core: the four CCCIIs and the bias mirrors, the drawn cell (MOS only).
* C1..C3, R1, R_L and the ib4 capacitor are outside it, in cells/vsine.sp.
*
*  CCCII1..3: low-pass sections, x at vcm, zn back into their own y (the loss), zp on to the next y.
*  CCCII4:    the inverting gain stage; y4 carries R1 (outside, at the top), zn4 sinks about 5 i3
*             out of y1 (R1/RX4 at the critical gain) and the spare zp4 develops the buffer
*             input across R_L (outside).
*  IB1..IB3 and IB4's tail stay on in standby, so that the CCCIIs sit settled at their own
*  operating point before the AGC releases IB4.
.subckt vsine_core y1 y2 y3 y4 zp3 zp4 iref b0 b1 b2 b3 bias_en ib4 i4tail ivcm iagc ibuf vcm
+ avdd avss

xbias iref b0 b1 b2 b3 bias_en bias_en ib1 ib2 ib3 i4tail ivcm iagc ibuf avdd avss vsine_bias

* sections: translinear devices large for weak inversion at IB(15) (see vsine_cccii)
xc1 y1 vcm y2  y1 ib1 nb1 pb1 nb1 pb1 avdd avss vsine_cccii
xc2 y2 vcm y3  y2 ib2 nb2 pb2 nb2 pb2 avdd avss vsine_cccii
xc3 y3 vcm zp3 y3 ib3 nb3 pb3 nb3 pb3 avdd avss vsine_cccii
* gain stage: moderate inversion at L = 1 um, sized for a critical IB4 of about 1.5 uA at code 0
* and 0.85 uA at code 15 with R1 = 56 kohm. Its Y capacitance with R1 is a pole inside the loop. Z mirrors at L = 1 um for their own poles; NMOS IB sources W/L 16 at L = 2 um
* keep 50 mV of saturation margin at the running IB4 at the slow corner.
xc4 y4 vcm zp4 y1 ib4 ln4 lp4 nb4 pb4 avdd avss vsine_cccii wtn=6u ltn=1u ngtn=1 wtp=24u ltp=1u ngtp=2
+ wmn=4u lmn=1u wmp=8u lmp=1u wbn=32u lbn=2u wbp=24u lbp=6u wcn=0.5u lcn=2u wcp=1u lcp=2u

* zn4's limit: the cascodes at zn4 (0.5u/2u NMOS, 1u/2u PMOS, strong inversion) take their gates
* from diodes of their own sizes at 3 IB4, so zn4 saturates near +-3 IB4 and the loop's swing stays
* bounded and proportional to IB4. W/L 0.25 and 0.5 keep the Z copies under them in saturation at
* the short length; the narrow width keeps their source poles fast.
XML1 lp4 ib4 avss avss sg13_hv_nmos w=96u l=2u ng=12     $ 3 IB4: three times the ib4 diode
XML2 lp4 lp4 avdd avdd sg13_hv_pmos w=1u l=2u ng=1       $ PMOS diode at 3 IB4, as XMC10: gate cp
XML3 ln4 lp4 avdd avdd sg13_hv_pmos w=1u l=2u ng=1       $ its copy
XML4 ln4 ln4 avss avss sg13_hv_nmos w=0.5u l=2u ng=1       $ NMOS diode at 3 IB4, as XMC7: gate cn

.ends vsine_core
