* vsine_ready: bias and COIL settled after BIAS_EN
.subckt vsine_ready coil vcm be beb rdy stl avdd avss

* timer: Ct charged from avdd through 2.4 Mohm once be is high, about 15 us to the inverter's
* threshold. beb (the level-shifted BIAS_EN's complement) empties it, so a power-up ramp or a
* short BIAS_EN low pulse always restarts it from 0 V.
XMT1 ttop beb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XRT ttop tm avss rppd w=0.5u l=4615u b=0                        $ 2.4 Mohm
XCT tm avss cap_cmim w=88u l=88u                                $ 11.6 pF
XMT2 tm beb avss avss sg13_hv_nmos w=1u l=0.5u ng=1
XMT3 tml tm avss avss sg13_hv_nmos w=0.5u l=2u ng=1
XMT4 tml tm avdd avdd sg13_hv_pmos w=1u   l=2u ng=1
XMT5 tmh tml avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMT6 tmh tml avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* settled test: COIL filtered (cf0, 1.2 us; then cf, a further 1.2 us, so that a 600 mV swing
* at 0.8 MHz does not trip the test at any corner, item 61) against a slower copy of itself (cs, 2.4 us from cf0). COIL
* counts as settled while cf stays within cs -+ n U_T ln 4 (about 45 mV at 27 C; a COIL ramp
* trips it above 30 to 40 mV/us at tt, 15 to 20 at slow and 70 or more at fast, item 61) and
* inside a wide window of vcm -+ 0.5 V, for the filter's 3 us (tf). The
* window takes the core's standby offset over R_L (some 250 mV off vcm over mismatch) with
* margin, and keeps rdy low while C_DC charges at a power-up, where the settled test's pairs run
* out of headroom. cf and cs hang side by side on cf0, and cs is tied to cf while cf is outside
* the window, so that after a large step (a power-up, a release from a forced state) cs starts
* from cf at the window's edge. The filters and the timers are rppd, so their time constants
* hold within about 10% over the corners. The time constants are short because each adds to the
* wait after a release from a forced state; the first resistor is not lower because COIL's
* current through it returns into vcm, which C1..C3, R1 and R_L share (design notes, item 61).
XRC0 coil cf0 avss rppd w=0.5u l=942.3u b=0                     $ 0.49 Mohm
XCC0 cf0 vcm cap_cmim w=40u l=40u                               $ 2.4 pF, to vcm: with it to avss the operating point did not converge
XRCF cf0 cf avss rppd w=0.5u l=2308u b=0                        $ 1.2 Mohm
XCCF cf vcm cap_cmim w=25.8u l=25.8u                            $ 1 pF
XRCS cf0 cs avss rppd w=0.5u l=4615u b=0                        $ 2.4 Mohm
XCCS cs vcm cap_cmim w=25.8u l=25.8u                            $ 1 pF
XRT7 cf cft avss rhigh w=0.5u l=36.75u b=0                      $ 0.12 Mohm, small against XRCS: no time constant rests on it (design notes, item 61)
XMT7 cft out cs avss sg13_hv_nmos w=1u l=0.5u ng=1              $ cs tied to cf outside the window
XMT8 cft inw cs avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMW7 wtop beb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XRW wtop wb avss rhigh w=0.5u l=735u b=0                        $ 1.1 uA at 3.3 V: the tails set only the comparators' speed, the thresholds are the taps and 4:1 widths
XMW8 wb wb avss avss sg13_hv_nmos w=2u l=2u ng=1
XMW9 wb beb avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1           $ tails off with BIAS_EN low

* the settled thresholds are the pairs' 4:1 widths in weak inversion (tails of 0.28 uA); 4 um2
* a small device holds the random part to a few mV
* cf above cs - 45 mV: ca high
XMA1 an1 cf   at  avss sg13_hv_nmos w=16u l=1u ng=4             $ 4x: the threshold under cs
XMA2 an2 cs   at  avss sg13_hv_nmos w=4u l=1u ng=1
XMA3 an2 an2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMA4 an1 an2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMA5 at  wb   avss avss sg13_hv_nmos w=0.5u l=2u ng=1           $ 1/4 of the diode
XMA8 an1 beb  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1         $ defined with BIAS_EN low
XMA6 ca  an1  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMA7 ca  an1  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* cf below cs + 45 mV: cb high
XMB1 bn1 cs   bt  avss sg13_hv_nmos w=16u l=1u ng=4             $ 4x: the threshold over cs
XMB2 bn2 cf   bt  avss sg13_hv_nmos w=4u l=1u ng=1
XMB3 bn2 bn2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMB4 bn1 bn2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMB5 bt  wb   avss avss sg13_hv_nmos w=0.5u l=2u ng=1
XMB8 bn1 beb  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMB6 cb  bn1  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMB7 cb  bn1  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* window taps: a 0.8 Mohm rppd chain through vcm, so the two halves carry equal currents
XMW10 vtop beb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XRW1 vtop vhi avss rppd w=0.5u l=536.2u b=0                     $ 278.8 kohm
XRW2 vhi  vcm avss rppd w=0.5u l=233.1u b=0                     $ 121.2 kohm: 0.5 V at 3.3 V
XRW3 vcm  vlo avss rppd w=0.5u l=233.1u b=0
XRW4 vlo  vbot avss rppd w=0.5u l=536.2u b=0
XMW11 vbot be avss avss sg13_hv_nmos w=1u l=0.5u ng=1

* cf above vlo: cc high
XMC1 cn1 cf   ct  avss sg13_hv_nmos w=4u l=1u ng=1
XMC2 cn2 vlo  ct  avss sg13_hv_nmos w=4u l=1u ng=1
XMC3 cn2 cn2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMC4 cn1 cn2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMC5 ct  wb   avss avss sg13_hv_nmos w=2u l=2u ng=1
XMC8 cn1 beb  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMC6 cc  cn1  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMC7 cc  cn1  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* cf below vhi: cd high
XMD1 dn1 vhi  dt  avss sg13_hv_nmos w=4u l=1u ng=1
XMD2 dn2 cf   dt  avss sg13_hv_nmos w=4u l=1u ng=1
XMD3 dn2 dn2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMD4 dn1 dn2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMD5 dt  wb   avss avss sg13_hv_nmos w=2u l=2u ng=1
XMD8 dn1 beb  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMD6 cd  dn1  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMD7 cd  dn1  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* in the window: inw high, out low
XMN9  out cc on9  avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN10 on9 cd avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN11 out cc avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMN12 out cd avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMN13 inw out avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN14 inw out avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* settled and in the window: winb low
XMN1 winb ca wn2  avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN2 wn2  cb wn3  avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN5 wn3  cc wn4  avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN6 wn4  cd avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN3 winb ca avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMN4 winb cb avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMN7 winb cc avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMN8 winb cd avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* filter: tf charges (about 3 us) only while COIL stays settled; a move, or beb, empties it
* at once
XMF1 ftop winb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XRF ftop tf avss rppd w=0.5u l=4615u b=0                        $ 2.4 Mohm
XCF tf avss cap_cmim w=36.5u l=36.5u                            $ 2 pF
XMF2 tf winb avss avss sg13_hv_nmos w=1u l=0.5u ng=1
XMF3 tf beb  avss avss sg13_hv_nmos w=1u l=0.5u ng=1
XMF4 tfl tf avss avss sg13_hv_nmos w=0.5u l=2u ng=1
XMF5 tfl tf avdd avdd sg13_hv_pmos w=1u   l=2u ng=1

XMF6 stl tfl avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMF7 stl tfl avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* set = tmh and stl (COIL settled for 3 us)
XMS1 setb tmh sn1  avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS2 sn1  stl avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS3 setb tmh avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMS4 setb stl avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMS5 set  setb avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS6 set  setb avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMS7 sn1  tml  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1         $ sn1 low while tmh is low

* ready latch (NOR pair), reset-dominant while the timer is below its threshold
XML1 rdy  tml  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML2 rdy  rdyb avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML3 lr1  tml  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML4 rdy  rdyb lr1  avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML5 rdyb set  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML6 rdyb rdy  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML7 lr2  set  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML8 rdyb rdy  lr2  avdd sg13_hv_pmos w=1u   l=0.5u ng=1
* stack nodes to avss while their series device is off, so that standby defines them
XML9 lr1  tml  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML10 lr2 set  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1

* estimated wire loads of the logic nodes
Cwtml tml avss 2f
Cwtmh tmh avss 2f
Cwca ca avss 2f
Cwcb cb avss 2f
Cwcc cc avss 2f
Cwcd cd avss 2f
Cwout out avss 2f
Cwinw inw avss 2f
Cwwinb winb avss 2f
Cwtfl tfl avss 2f
Cwstl stl avss 5f
Cwsetb setb avss 2f
Cwset set avss 2f
Cwrdy rdy avss 5f
Cwrdyb rdyb avss 2f
.ends vsine_ready
