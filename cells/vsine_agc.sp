* vsine_agc: amplitude loop on IB4.
*
*  detector   an NMOS source-coupled pair (gates sense and vcm) whose common source follows the
*             soft maximum of its gates, divided by the slope factor n (bulks at avss): its mean
*             rises by about A/(pi n) with the coil amplitude A. A replica pair with both gates at
*             vref = vcm + Vr gives the setpoint; Vr is a tap of an rppd divider from avdd to vcm,
*             so it is ratiometric to AVDD (200 mV x AVDD/3.3 V at the coil).
*  filter     Rf Cf on both outputs: the ripple pole, at about 250 kHz (the detector's ripple is at
*             f0, half wave), so that the OTA stays in its linear range.
*  integrator a weak-inversion PMOS-input OTA into Rz + Cint (the zero: PI, since the envelope is
*             itself an integrator) with Cp across (a second ripple pole); node vint.
*  steering   a source-degenerated PMOS pair splits i4tail between ib4 (to CCCII4) and avss:
*             vint below vb raises IB4; vint high takes IB4 to zero.
*  fast attack a PMOS pair compares the detector against a second replica at vfa (about 1.5x the
*             setpoint); the excess of its share over a threshold is stolen from IB4 directly.
*  preset     while osc_en is low, Cint is held at vpre (IB4 about 1.12x its running value).
*  en (bias_en) gates the dividers; osc_en is the core's internal enable.
.subckt vsine_agc sense vcm i4tail ib4 osc_en en ibias avdd avss

* --- control complements (HV CMOS, minimum-ish, no static current) ---
XMI1 enb  en     avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI2 enb  en     avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1
XMI3 oeb  osc_en avss avss sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI4 oeb  osc_en avdd avdd sg13_hv_pmos w=1u   l=0.5u ng=1

* --- bias: ibias (10 uA PTAT) into MA0; copies by W/L ratio ---
XMA0 ibias ibias avss avss sg13_hv_nmos w=4u l=4u ng=1     $ 10 uA diode, W/L 1
XMA1 pa    ibias avss avss sg13_hv_nmos w=0.5u l=5u ng=1   $ 1 uA into the PMOS bias diode (W/L 0.1)
XMA2 pa    pa    avdd avdd sg13_hv_pmos w=4u l=2u ng=1     $ PMOS diode at 1 uA, W/L 2
XMT1 ds    ibias avss avss sg13_hv_nmos w=0.5u l=5u ng=1   $ detector tail 1 uA
XMT2 rs    ibias avss avss sg13_hv_nmos w=0.5u l=5u ng=1   $ setpoint replica tail 1 uA
XMT3 fs    ibias avss avss sg13_hv_nmos w=0.5u l=5u ng=1   $ fast-attack replica tail 1 uA
XMT4 ot    pa    avdd avdd sg13_hv_pmos w=1.4u l=10u ng=1  $ OTA tail 70 nA (W/L 0.14 against 2)
XMT5 ft    pa    avdd avdd sg13_hv_pmos w=9.6u l=2u ng=1   $ fast-attack tail 2.4 uA (W/L 4.8)

* --- setpoint divider, avdd to vcm (rppd, ratiometric): Vr = 41.5 mV, Vfa = 73.3 mV at 3.3 V.
*     Vr is the mean soft maximum of a 200 mV sine less n UT ln 2 (about A/pi - 24 mV), set from
*     the detector bench; Vfa is the detector's level at 1.5x the setpoint: at 1.2x the fast
*     attack fired on the half-wave ripple (+-19 mV at code 0) every cycle near the setpoint ---
XMSW1 dtop enb avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1     $ off with en low: no divider current
XRA dtop vfa avss rppd w=0.5u l=367.5u b=0                 $ 191.1 kohm
XRB vfa vref avss rppd w=1u l=14.83u b=0                   $ 3.855 kohm
XRC vref vcm avss rppd w=1u l=19.3u b=0                    $ 5.03 kohm

* --- steering reference and preset divider, avdd to avss: vpre 0.395 AVDD, vb 0.364 AVDD.
*     In standby the OTA sinks its whole tail (no amplitude yet) through Rz, 75 mV: vint then
*     sits about 30 mV over vb and IB4 at about 1.12x its running value at both end codes (the
*     tail follows the code's critical IB4, vsine_bias). The envelope grows about (loop gain)^3
*     a cycle here (excess phase), so this is the 1.3x-a-cycle start of the plan; at 1.3x the
*     running IB4 the core reached 2.5x the setpoint within a microsecond (osc runs) ---
XMSW2 btop enb avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1
XRVA btop vpre avss rppd w=0.5u l=384u b=0                 $ 199.7 kohm
XRVB vpre vb   avss rppd w=0.5u l=19.6u b=0                $ 10.2 kohm
XRVC vb  avss  avss rppd w=0.5u l=231u b=0                 $ 120.1 kohm

* --- detector and replicas: NMOS pairs in weak inversion (IC about 0.1 at 0.5 uA a side) ---
* sense is AC-coupled: the core's DC error at COIL (zp4's mirror error across R_L, which moves
* with the operating state) must not read as amplitude. Cc 4 pF with 2 Mohm (rhigh) to vcm: a
* 20 kHz corner, far below f0 and fast enough that a DC step at COIL is forgotten in about 8 us.
XCC sense sac cap_cmim w=52u l=52u
XRH sac vcm avss rhigh w=0.5u l=735u b=0
* sac is reset to vcm while osc_en is low: the 8 us of the coupling would otherwise still carry
* the power-up step at the release (sac 1 V under vcm 10 us after bias_en, osc run), and the
* detector would stay blind for the whole start
XMRS1 sac oeb    vcm avss sg13_hv_nmos w=1u l=0.5u ng=1
XMRS2 sac osc_en vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1
XMD1 avdd sac   ds avss sg13_hv_nmos w=20u l=1u ng=2
XMD2 avdd vcm   ds avss sg13_hv_nmos w=20u l=1u ng=2
XMR1 avdd vref  rs avss sg13_hv_nmos w=20u l=1u ng=2
XMR2 avdd vref  rs avss sg13_hv_nmos w=20u l=1u ng=2
XMF1 avdd vfa   fs avss sg13_hv_nmos w=20u l=1u ng=2
XMF2 avdd vfa   fs avss sg13_hv_nmos w=20u l=1u ng=2
* ripple pole Rf Cf = 200 kohm x 3.2 pF (250 kHz), the same on all three
XRF1 ds detf avss rhigh w=0.5u l=73.5u b=0
XRF2 rs reff avss rhigh w=0.5u l=73.5u b=0
XRF3 fs faf  avss rhigh w=0.5u l=73.5u b=0
XCF1 detf avss cap_cmim w=46u l=46u
XCF2 reff avss cap_cmim w=46u l=46u
XCF3 faf  avss cap_cmim w=46u l=46u

* --- OTA: PMOS pair, NMOS mirror; current into vint when detf > reff ---
XMO1 o1   detf ot avdd sg13_hv_pmos w=10u l=2u ng=1        $ weak inversion, gm about 1 uS
XMO2 vint reff ot avdd sg13_hv_pmos w=10u l=2u ng=1
XMO3 o1   o1   avss avss sg13_hv_nmos w=2u l=4u ng=1
XMO4 vint o1   avss avss sg13_hv_nmos w=2u l=4u ng=1
* PI: Rz (rhigh, 1.06 Mohm) in series with Cint (10 pF), Cp (0.5 pF) across: zero 15 kHz, pole
* 300 kHz. With the 70 nA OTA the crossover sits near 40 kHz at code 0 (at 0.2 uA it was near
* the ripple poles and the amplitude rang at 130 kHz)
XRZ vint nci avss rhigh w=0.5u l=390u b=0
XCI nci avss cap_cmim w=81.6u l=81.6u
XCP vint avss cap_cmim w=18.3u l=18.3u

* --- fast attack: a proportional limiter on IB4 itself, with no memory. MF4's share of the
*     2.4 uA tail (half at balance, all once the detector passes the replica at vfa) is mirrored
*     4x into fq2 against a 4.8 uA threshold; the excess, 70 uA/V of detector level past vfa
*     (about 1 uA at 1.45x the setpoint), is stolen from ib4 through MF9 (gate at vb), ahead of
*     CCCII4's input diode. It clips the start-up overshoot before the expanding sinh law takes
*     the core to its limits, takes IB4 to zero if need be, and lets go as soon as the level
*     falls back: the integrator (the OTA, 10 mV/us) retracts the preset meanwhile. Charging the
*     integrator instead wound the loop up (design notes) ---
* a second ripple pole for the fast path alone (200 kohm, 3.2 pF: 250 kHz): the ripple at f0
* falls from +-19 mV to about +-6 mV at code 0, for about a cycle of delay
XRF4 detf det2 avss rhigh w=0.5u l=73.5u b=0
XRF5 faf  faf2 avss rhigh w=0.5u l=73.5u b=0
XCF4 det2 avss cap_cmim w=46u l=46u
XCF5 faf2 avss cap_cmim w=46u l=46u
XMF3 avss det2 ft avdd sg13_hv_pmos w=10u l=1u ng=1
XMF4 fq   faf2 ft avdd sg13_hv_pmos w=10u l=1u ng=1
XMF5 fq   fq   avss avss sg13_hv_nmos w=2u l=2u ng=1        $ diode on MF4's current
XMF6 fq2  fq   avss avss sg13_hv_nmos w=8u l=2u ng=4        $ 4x copy, against the threshold
XMF7 fq2  pa   avdd avdd sg13_hv_pmos w=19.2u l=2u ng=4     $ threshold 4.8 uA (4x half the tail)
XMF9 ib4  vb   fq2  avss sg13_hv_nmos w=4u l=0.5u ng=1      $ steals the excess from ib4

* --- preset: Cint held at vpre while osc_en is low ---
XMP1 nci oeb    vpre avss sg13_hv_nmos w=1u l=0.5u ng=1
XMP2 nci osc_en vpre avdd sg13_hv_pmos w=2u l=0.5u ng=1

* --- steering: degenerated PMOS pair, i4tail (2.17 uA at code 0, 1.34 uA at code 15) sourced
*     into i4tail by vsine_bias ---
XRS1 i4tail s1 avss rppd w=0.5u l=192u b=0                     $ 100 kohm: 2 to 3 uA/V steering
XRS2 i4tail s2 avss rppd w=0.5u l=192u b=0
* vint reaches the steering gate over a route (its metal resistance and load modelled; the
* agc_stb bench opens it to inject in series)
Rwvg vint vg 20
Cwvg vg avss 20f
XMS1 ib4  vg   s1 avdd sg13_hv_pmos w=20u l=1u ng=2
XMS2 avss vb   s2 avdd sg13_hv_pmos w=20u l=1u ng=2
.ends vsine_agc
