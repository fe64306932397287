* vsine_core: the four CCCIIs and the bias mirrors, the hold switches on C1..C3 and the kick.
* Not a leaf cell: the benches .include it; drawn as one cell in the layout step.
*
*  CCCII1..3: low-pass sections, x at vcm, zn back into their own y (the loss), zp on to the next y.
*  CCCII4:    the inverting gain stage; y4 carries R1 (outside, at the top), zn4 sinks 8 i3 out of
*             y1 and the spare zp4 develops the buffer input across R_L (outside).
*  oei:       the internal oscillator enable, osc_en AND bias_en (a NAND and an inverter), which
*             releases the hold on C1..C3 and the AGC preset. IB1..IB3 and IB4's tail stay on in
*             standby, so that the CCCIIs sit settled at their operating point before the release.
.subckt vsine_core y1 y2 y3 y4 zp3 zp4 iref b0 b1 b2 b3 bias_en osc_en oei ib4 i4tail ivcm iagc
+ ibuf vcm avdd avss

xbias iref b0 b1 b2 b3 bias_en bias_en ib1 ib2 ib3 i4tail ivcm iagc ibuf avdd avss vsine_bias

* sections: translinear devices large for weak inversion at IB(15) (see vsine_cccii)
xc1 y1 vcm y2  y1 ib1 avdd avss vsine_cccii
xc2 y2 vcm y3  y2 ib2 avdd avss vsine_cccii
xc3 y3 vcm zp3 y3 ib3 avdd avss vsine_cccii
* gain stage: strong inversion (NMOS 5.2u/2u, PMOS 23.6u/2u, V_ov about 0.15 V at 2.5 uA): the
* class-AB square law I3 - I4 = 4 k V_ov v is linear while |v| < V_ov, so CCCII4 adds no expansion
* (a weak-inversion gain stage expands with V_Y4 and ran the core to its limits); long channels
* for a low offset; RX4 = V_ov/(4 IB4), so the gain goes as sqrt(IB4)
* IB sources 12 um long (W/L kept): their imbalance flows through R1 and the DC loop makes it a
* DC part of i3, and it is the kick at the hold's release (cccii4 bench: 2.6% at 4 um, 1% at 12 um)
xc4 y4 vcm zp4 y1 ib4 avdd avss vsine_cccii wtn=5.2u ltn=2u ngtn=1 wtp=23.6u ltp=2u ngtp=4
+ wmn=4u lmn=2u wmp=8u lmp=2u wbn=6u lbn=12u wbp=12u lbp=12u

* internal enable: oei = osc_en AND bias_en
XMA1 oeb osc_en na   avss sg13_hv_nmos w=1u l=0.5u ng=1
XMA2 na  bias_en avss avss sg13_hv_nmos w=1u l=0.5u ng=1
XMA3 oeb osc_en avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMA4 oeb bias_en avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMA5 oei oeb avss avss sg13_hv_nmos w=1u l=0.5u ng=1
XMA6 oei oeb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1

* hold: transmission gates y1..y4 to vcm while oei is low (about 5 kohm: settles 10 pF in 0.2 us)
XMH1 y1 oeb vcm avss sg13_hv_nmos w=2u l=0.5u ng=1
XMH2 y1 oei vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XMH3 y2 oeb vcm avss sg13_hv_nmos w=2u l=0.5u ng=1
XMH4 y2 oei vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
XMH5 y3 oeb vcm avss sg13_hv_nmos w=2u l=0.5u ng=1
XMH6 y3 oei vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1
* y4 too: with y4 at vcm in standby, CCCII4 carries only its own offset into the held C1
XMH7 y4 oeb vcm avss sg13_hv_nmos w=2u l=0.5u ng=1
XMH8 y4 oei vcm avdd sg13_hv_pmos w=4u l=0.5u ng=1

* kick: the oei edge through 6 fF puts about 2 mV on C1, a few percent of the running swing
XCK oei y1 cap_cmim w=2u l=2u

* estimated wire loads (about 100 um of Metal2 each; vcm spans the cell)
Cw1 y1 avss 15f
Cw2 y2 avss 15f
Cw3 y3 avss 15f
Cw4 y4 avss 10f
Cwz zp4 avss 10f
Cwv vcm avss 100f
.ends vsine_core
