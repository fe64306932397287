* vsine_ready: bias and COIL settled after BIAS_EN
.subckt vsine_ready coil vcm be beb rdy avdd avss

* timer: Ct charged from avdd through 2 Mohm once be is high, about 15 us to the inverter's
* threshold. beb (the level-shifted BIAS_EN's complement) empties it, so a power-up ramp or a
* short BIAS_EN low pulse always restarts it from 0 V.
XMT1 ttop beb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XRT ttop tm avss rhigh w=0.5u l=735u b=0                        $ 2 Mohm
XCT tm avss cap_cmim w=88u l=88u                                $ 11.6 pF
XMT2 tm beb avss avss sg13_hv_nmos w=1u l=0.5u ng=1
XMT3 tml tm avss avss sg13_hv_nmos w=0.5u l=2u ng=1
XMT4 tml tm avdd avdd sg13_hv_pmos w=1u   l=2u ng=1
XMT5 tmh tml avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMT6 tmh tml avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* window comparators: the filtered COIL (cf) above vlo and below vhi (vcm -+ 150 mV; the core's
* own offset can put COIL some 60 mV off vcm in standby). The 80 kHz
* filter keeps them from toggling at f0 once the oscillator runs (a 200 mV swing leaves
* +-11 mV at cf at 1.4 MHz), so they need no gating. Bias 1.3 uA from avdd through 2 Mohm.
XRCF coil cf avss rhigh w=0.5u l=183.75u b=0                    $ 0.5 Mohm
XCCF cf vcm cap_cmim w=51.6u l=51.6u                            $ 4 pF, to vcm: with it to avss the operating point did not converge
XMW7 wtop beb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XRW wtop wb avss rhigh w=0.5u l=735u b=0
XMW8 wb wb avss avss sg13_hv_nmos w=2u l=2u ng=1
XMW9 wb beb avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1           $ tails off with BIAS_EN low

* window taps: a 0.8 Mohm rppd chain through vcm, so the two halves carry equal currents
XMW10 vtop beb avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1
XRW1 vtop vhi avss rppd w=0.5u l=699.5u b=0                     $ 363.7 kohm
XRW2 vhi  vcm avss rppd w=0.5u l=69.9u b=0                      $ 36.3 kohm
XRW3 vcm  vlo avss rppd w=0.5u l=69.9u b=0
XRW4 vlo  vbot avss rppd w=0.5u l=699.5u b=0
XMW11 vbot be avss avss sg13_hv_nmos w=1u l=0.5u ng=1

* COIL above vlo: ca high
XMA1 an1 cf   at  avss sg13_hv_nmos w=4u l=1u ng=1
XMA2 an2 vlo  at  avss sg13_hv_nmos w=4u l=1u ng=1
XMA3 an2 an2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMA4 an1 an2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMA5 at  wb   avss avss sg13_hv_nmos w=2u l=2u ng=1
XMA8 an1 beb  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1         $ defined with BIAS_EN low
XMA6 ca  an1  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMA7 ca  an1  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* COIL below vhi: cb high
XMB1 bn1 vhi  bt  avss sg13_hv_nmos w=4u l=1u ng=1
XMB2 bn2 cf   bt  avss sg13_hv_nmos w=4u l=1u ng=1
XMB3 bn2 bn2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMB4 bn1 bn2  avdd avdd sg13_hv_pmos w=2u l=1u ng=1
XMB5 bt  wb   avss avss sg13_hv_nmos w=2u l=2u ng=1
XMB8 bn1 beb  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMB6 cb  bn1  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMB7 cb  bn1  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* in the window: winb low
XMN1 winb ca wn2  avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN2 wn2  cb avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMN3 winb ca avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMN4 winb cb avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* filter: tf charges (about 5 us) only while COIL stays in the window; leaving it, or beb,
* empties it at once
XMF1 ftop winb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XRF ftop tf avss rhigh w=0.5u l=735u b=0                        $ 2 Mohm
XCF tf avss cap_cmim w=51u l=51u                                $ 3.9 pF
XMF2 tf winb avss avss sg13_hv_nmos w=1u l=0.5u ng=1
XMF3 tf beb  avss avss sg13_hv_nmos w=1u l=0.5u ng=1
XMF4 tfl tf avss avss sg13_hv_nmos w=0.5u l=2u ng=1
XMF5 tfl tf avdd avdd sg13_hv_pmos w=1u   l=2u ng=1

XMF6 tfh tfl avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMF7 tfh tfl avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* set = tmh and tfh
XMS1 setb tmh sn1  avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS2 sn1  tfh avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS3 setb tmh avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMS4 setb tfh avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMS5 set  setb avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS6 set  setb avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* ready latch (NOR pair), reset-dominant while the timer is below its threshold
XML1 rdy  tml  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML2 rdy  rdyb avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML3 lr1  tml  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML4 rdy  rdyb lr1  avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML5 rdyb set  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML6 rdyb rdy  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML7 lr2  set  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML8 rdyb rdy  lr2  avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* estimated wire loads of the logic nodes
Cwtml tml avss 2f
Cwtmh tmh avss 2f
Cwca ca avss 2f
Cwcb cb avss 2f
Cwwinb winb avss 2f
Cwtfl tfl avss 2f
Cwtfh tfh avss 2f
Cwsetb setb avss 2f
Cwset set avss 2f
Cwrdy rdy avss 5f
Cwrdyb rdyb avss 2f
.ends vsine_ready
