* vsine_agc: amplitude loop on IB4
.subckt vsine_agc sense vcm i4tail ib4 osc_en stl en b3 b3b ibias avdd avss

* control complements
XMI1 enb  en     avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI2 enb  en     avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMI3 oeb  osc_en avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI4 oeb  osc_en avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* hold after the release: reb = not (osc_en and ((htd and stl) or run)). While reb is high the
* detector's input is held at vcm and the run latch cleared, so the PI stays at its preset. After
* every release the hold lasts the hold timer's 5 us (htd), and longer while COIL has not been
* settled for 3 us (stl, the ready cell's test), because the AC-coupled detector would read COIL's
* move as amplitude. Once the run latch has set, stl no longer acts.
XMI5 reb  osc_en ni5  avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI11 ni5 run    avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI13 ni5 htd    ni6  avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI6 ni6  stl    avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI7 reb  osc_en avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMI12 reb run    np7  avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMI14 np7 htd    avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMI8 np7  stl    avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMI9 re   reb    avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI10 re  reb    avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
* stack nodes to avss in standby. htd is low then, so neither meets the stack as htd rises
XMI15 ni5 oeb    avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI16 ni6 oeb    avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
* estimated wire loads of the logic nodes that run across the cell
Cwreb reb avss 5f
Cwre re avss 5f
Cwni5 ni5 avss 1f
Cwni6 ni6 avss 1f
Cwnp7 np7 avss 1f

* bias from ibias (10 uA PTAT)
XMA0 ibias ibias avss avss sg13_hv_nmos w=4u l=4u ng=1     $ 10 uA diode, W/L 1
XMA1 pa    ibias avss avss sg13_hv_nmos w=0.5u l=5u ng=1   $ 1 uA into the PMOS diode
XMA2 pa    pa    avdd avdd sg13_hv_pmos w=4u l=2u ng=1     $ PMOS diode at 1 uA, W/L 2
XMT1 ds    ibias avss avss sg13_hv_nmos w=3u l=10u ng=1   $ detector, N half: 3 uA, area for the offset
XMT2 rs    ibias avss avss sg13_hv_nmos w=3u l=10u ng=1   $ setpoint replica, N half
XMT4 dps   pa    avdd avdd sg13_hv_pmos w=24u l=4u ng=2    $ detector, P half: 3 uA
XMT5 rps   pa    avdd avdd sg13_hv_pmos w=24u l=4u ng=2    $ setpoint replica, P half
XMT7 ot    pq    avdd avdd sg13_hv_pmos w=9.35u l=10u ng=1 $ OTA PMOS tail: 0.935 of qd (W/L 0.935 against 1)
XMT8 ont   qd    avss avss sg13_hv_nmos w=4.9u l=10u ng=1  $ OTA NMOS tail: 0.935 of qd; 5% over W/L 0.4675 for the narrow diode

* setpoint taps, a rppd chain from avdd through vcm to avss (the two halves carry equal
* currents, so vcm takes none): vrp/vrm = vcm +- 44.1 mV at 3.3 V, ratiometric to AVDD.
* A replica pair with +-v on its gates has the mean of a detector pair whose
* gate carries a sine of peak v / 0.34 (0.354 at small and 0.318 at large signals, so the
* amplitude moves under 2% from -40 to 125 C), and the attenuator passes two thirds of COIL.
XMSW1 dtop enb avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1      $ off with en low
XRA1 dtop vrp  avss rppd w=0.5u l=379.9u b=0                  $ 197.6 kohm
XRB1 vrp  vcm  avss rppd w=2u l=41.75u b=0                     $ 5.43 kohm
XRB2 vcm  vrm  avss rppd w=2u l=41.75u b=0
XRA2 vrm  dbot avss rppd w=0.5u l=379.9u b=0
XMSW3 dbot en avss avss sg13_hv_nmos w=2u l=0.5u ng=1

* steering references, avdd to avss: vcas 0.40 AVDD, vb 0.30 AVDD, the preset vbp 23 mV and vbl
* 200 mV under vb
XMSW2 btop enb avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1
XRVA btop vcas avss rppd w=0.5u l=380.8u b=0                  $ 198 kohm
XRVB vcas vb   avss rppd w=0.5u l=63.5u b=0                   $ 33 kohm
XRVC1 vb  vbp  avss rppd w=0.5u l=4.5u b=0                    $ 2.34 kohm: vbp = vb - 23 mV
XRVC3 vbp vbl  avss rppd w=0.5u l=33.96u b=0                  $ 17.66 kohm: vbl = vb - 200 mV
XRVC2 vbl avss avss rppd w=0.5u l=151.9u b=0                  $ 79 kohm

* attenuator: COIL - VCM to two thirds at sac, so that 1 mV of offset in the detector and OTA
* moves the amplitude 2.8%. Rh to vcm sets the DC (3 us, so that a step of COIL at the
* release is not read as amplitude for long; 53 kHz, well under f0); sac is reset to
* vcm while reb is high (standby and the hold after the release).
XCC sense sac cap_cmim w=51.6u l=51.6u                        $ 4 pF
XCG sac avss cap_cmim w=36.5u l=36.5u                         $ 2 pF with the pairs' gates
XRH sac vcm avss rppd w=0.5u l=961.5u b=0                     $ 0.5 Mohm
XMRS1 sac reb    vcm avss sg13_hv_nmos w=1u l=0.5u ng=1
XMRS2 sac re     vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1

* full-wave detector: an NMOS pair follows the soft maximum of sac and vcm, a PMOS pair their
* soft minimum; the difference of the two common sources is even in sac - vcm (ripple at 2 f0).
* Bulks at the rails give both halves the same U_T scale. The tails are 3 uA so that the common
* sources follow a falling gate at the top code.
XMD1 avdd sac ds  avss sg13_hv_nmos w=20u l=1u ng=2
XMD2 avdd vcm ds  avss sg13_hv_nmos w=20u l=1u ng=2
XMD3 avss sac dps avdd sg13_hv_pmos w=20u l=1u ng=2
XMD4 avss vcm dps avdd sg13_hv_pmos w=20u l=1u ng=2

* replicas: the same pairs with vcm + v and vcm - v on their gates, even in v as the detector's
* mean is in the signal, so the slope factors n of the two halves drop out
XMR1 avdd vrp  rs   avss sg13_hv_nmos w=20u l=1u ng=2
XMR2 avdd vrm  rs   avss sg13_hv_nmos w=20u l=1u ng=2
XMR3 avss vrp  rps  avdd sg13_hv_pmos w=20u l=1u ng=2
XMR4 avss vrm  rps  avdd sg13_hv_pmos w=20u l=1u ng=2

* detector filters: 200 kohm with 1.74 pF, 460 kHz, for the IB4 ripple at 2 f0 of code 0
XRF1 ds  dnf avss rppd w=0.5u l=384.6u b=0
XRF2 dps dpf avss rppd w=0.5u l=384.6u b=0
XCF1 dnf avss cap_cmim w=34.1u l=34.1u
XCF2 dpf avss cap_cmim w=34.1u l=34.1u

* OTA: the PMOS pair compares the N halves, the NMOS pair the P halves; the NMOS pair's
* currents are turned by PMOS mirrors so that both act on vint with one sign (into vint when
* the detector is above the setpoint). The tails are 0.935 (0.2 I4TAIL - 0.31 uA), 430 nA at
* code 0 and 130 nA at code 15 at tt: the envelope's gain to IB4 grows with f0, and a tail that
* falls with the code keeps the crossover below the ripple poles. Pairs of 80 um2 and mirrors of
* 1u/8u hold the offset; longer mirrors put their poles near f0, and the f0 of the two halves no
* longer cancels.
XMO1 o1   dnf ot  avdd sg13_hv_pmos w=20u l=4u ng=2     $ 80 um2: 0.5 mV a device (1 sigma)
XMO2 vint rs  ot  avdd sg13_hv_pmos w=20u l=4u ng=2
XMO3 o1   o1  avss avss sg13_hv_nmos w=1u l=8u ng=1      $ gm/ID 6 to 9 /V at tt
XMO4 vint o1  avss avss sg13_hv_nmos w=1u l=8u ng=1
XMO5 o5   rps ont avss sg13_hv_nmos w=20u l=4u ng=2     $ 80 um2: 0.8 mV a device (1 sigma)
XMO6 o6   dpf ont avss sg13_hv_nmos w=20u l=4u ng=2
XMO7 o5   o5  avdd avdd sg13_hv_pmos w=1u l=8u ng=1      $ moderate inversion at 80 to 230 nA: o5's pole near 2 MHz at code 15
XMO8 vint o5  avdd avdd sg13_hv_pmos w=1u l=8u ng=1
XMO9 o6   o6  avdd avdd sg13_hv_pmos w=1u l=8u ng=1
XMO10 o1  o6  avdd avdd sg13_hv_pmos w=1u l=8u ng=1

* PI: Rz in series with Cint, Cp across. Every time constant of the loop is rppd and cap_cmim,
* so the crossover keeps its place between the PI's zero and the ripple poles over the corners.
* At codes 0 to 7 (b3 low) a second 16 pF joins Cint and the zero falls from 8 to 12 us: there
* the envelope's own lag below the crossover is larger, and the lower zero gives phase back. A
* lower zero still would lengthen the start-up's tail. At the upper codes it is held at the
* preset, so a code step down shares it with Cint as a partial preset.
XRZ vint nci avss rppd w=0.5u l=480.8u b=0                     $ 250 kohm
XCI nci avss cap_cmim w=146u l=146u                           $ 32 pF
XCI2 nci2 avss cap_cmim w=103.3u l=103.3u                     $ 16 pF, codes 0 to 7
XMK1 nci b3b nci2 avss sg13_hv_nmos w=2u l=0.5u ng=1         $ some 10 kohm, small against Rz
XMK2 nci b3  nci2 avdd sg13_hv_pmos w=4u l=0.5u ng=1
XMK3 nci2 b3  vbp avss sg13_hv_nmos w=1u l=0.5u ng=1          $ holds the idle capacitor at the preset
XMK4 nci2 b3b vbp avdd sg13_hv_pmos w=2u l=0.5u ng=1
XCP vint avss cap_cmim w=25.8u l=25.8u                        $ 1 pF: keeps the IB4 ripple under 1%

* hold timer: sets the run latch 5 us after the release
XMH1 htop oeb avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XRHT htop ht avss rppd w=0.5u l=3846u b=0                     $ 2 Mohm
XCHT ht avss cap_cmim w=51.6u l=51.6u                         $ 4 pF
XMH2 ht oeb avss avss sg13_hv_nmos w=1u l=0.5u ng=1
XMH3 htl ht avss avss sg13_hv_nmos w=0.5u l=2u ng=1
XMH4 htl ht avdd avdd sg13_hv_pmos w=1u   l=2u ng=1
XMH5 htd htl avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMH6 htd htl avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
Cwhtd htd avss 2f

* run latch (NOR pair, reset-dominant): cleared while reb is high, set by the hold timer.
* While run is low the PI is held at the preset (vint and nci at vbp).
XML1 run  reb  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML2 run  runb avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML3 lr1  reb  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML4 run  runb lr1  avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML5 runb htd  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML6 runb run  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML7 lr2  htd  avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML8 runb run  lr2  avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XML11 lr1 reb  avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1        $ lr1 low while reb is high
XML9 hold  run avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XML10 hold run avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMP1 vint hold vbp avss sg13_hv_nmos w=1u l=0.5u ng=1
XMP2 vint run  vbp avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMP3 nci  hold vbp avss sg13_hv_nmos w=1u l=0.5u ng=1
XMP4 nci  run  vbp avdd sg13_hv_pmos w=2u l=0.5u ng=1
Cwrun run avss 2f
Cwrunb runb avss 2f
Cwhold hold avss 2f

* steering. i4tail is split by equal PMOS units (2u/4u, gates at vcas) into fixed fractions:
* 4 of 20 straight into ib4 (the floor and standby level), 12 into the steering pair and 4 into
* the OTA's bias (qd). The pair moves its 12 between ib4 and avss: vint at vb gives 0.50 i4tail,
* at the preset vbp about 0.55 and vint low at most 0.80. i4tail is PTAT while the critical IB4
* follows 1/R1 and CCCII4's inversion, so their ratio spreads from 1.67 (ss, bcs rppd, 3.0 V,
* -40 C) to 3.3 (ff, wcs rppd, 125 C). The top then clears the critical IB4 by 1.33 times or
* more, and the floor stays under the running IB4 at the other end. The preset, a compromise
* between both ends, is 0.93 to 1.8 times the critical IB4. Every level is a fraction of i4tail,
* which follows the critical IB4 over the codes.
* In standby the pair's ib4 side is opened, so IB4 is the floor alone.
* st is fed from i4tail through 100 kohm: with BIAS_EN low every device here carries no
* current, and the operating point does not converge without this resistor (0.22 V at 2.2 uA)
XRT i4tail st avss rppd w=0.5u l=192u b=0
XMU1 ib4  vcas st avdd sg13_hv_pmos w=8u l=4u ng=4
XMU2 s2   vcas st avdd sg13_hv_pmos w=24u l=4u ng=12
XMU3 qd   vcas st avdd sg13_hv_pmos w=8u l=4u ng=4
* the 4 units that bypass ib4 bias the OTA: 0.2 I4TAIL less a fixed PTAT share into qd, turned
* once for the PMOS tail
XMF1 qd   ibias avss avss sg13_hv_nmos w=1u l=29u ng=1     $ 0.31 uA of it to avss: the tails fall 3.3:1 over the codes
XMQ1 qd   qd   avss avss sg13_hv_nmos w=1u l=2u ng=1     $ diode, W/L 0.5 at 0.5 uA (code 0)
XMQ2 pq   qd   avss avss sg13_hv_nmos w=1u l=2u ng=1     $ its copy into the PMOS diode
XMQ3 pq   pq   avdd avdd sg13_hv_pmos w=2u l=2u ng=1     $ PMOS diode, W/L 1
* vint reaches the steering gate over a route (its metal resistance and load modelled; the
* agc_stb bench opens it to inject in series)
Rwvg vint vg 20
Cwvg vg avss 20f
* 12 kohm in each source flattens the pair near balance, where the cold corners run, so the loop
* gain there and the IB4 ripple at slow code 0 (under 1%) stay as with a narrower range
XRD1 s2 s1 avss rppd w=0.5u l=23.08u b=0                      $ 12 kohm
XRD2 s2 s3 avss rppd w=0.5u l=23.08u b=0                      $ as XRD1
XMS1 sd1  vg s1 avdd sg13_hv_pmos w=20u l=1u ng=2
XMS2 avss vbr s3 avdd sg13_hv_pmos w=20u l=1u ng=2
* soft release: the pair's reference vbr sits at vbl (200 mV under vb, the pair's whole 12 units
* to avss) in standby and rises to vb with 1.25 us after the release, so IB4 moves from the
* floor to the preset over a few cycles. A step of IB4 would move CCCII4's X offset at once, and
* over its RX (7 kohm at code 0) kick i3 to several times its running amplitude.
XRR vb vbr avss rppd w=0.5u l=961.5u b=0                      $ 0.5 Mohm
XCR vbr avss cap_cmim w=40.8u l=40.8u                         $ 2.5 pF
XMR9 vbr oeb vbl avss sg13_hv_nmos w=1u l=0.5u ng=1            $ standby: vbr at vbl
XMS3 ib4  oeb sd1 avdd sg13_hv_pmos w=2u l=0.5u ng=1          $ open in standby
.ends vsine_agc
