* vsine_cccii: translinear class-AB second-generation current conveyor (CCCII+/-), weak inversion.
*
*   ib --> NMOS diode MB0; MB1 sinks IB from the PMOS diode n2 side, MB2/MB3/MB4 make the PMOS
*   source that feeds IB into the NMOS diode n1 side.
*   Translinear loop: M1 (NMOS diode, source at y) and M2 (PMOS diode, source at y) carry IB;
*   M3 (gate n1, source x) and M4 (gate n2, source x) form the class-AB output at x:
*     I3 = IB exp((Vy-Vx)/UT), I4 = IB exp((Vx-Vy)/UT), Ix = I3 - I4 = 2 IB sinh((Vy-Vx)/UT)
*   NMOS bulks at avss and PMOS wells at avdd: the law holds with the source terms exp(-Vs/UT),
*   so RX = UT/(2 IB) carries no slope factor n.
*   zp sources a copy of Ix (I3 copy out of a PMOS mirror, I4 copy into an NMOS mirror);
*   zn gives -Ix (I3 and I4 each turned once more).
*
* nbc, pbc: gates of the Z copies' cascodes, from two diode stacks at IB (a Z-mirror diode
* under a cascode-sized diode), so every copy's drain sits at its own diode's V_GS. cn, cp: gates
* of the two cascodes at zn; the sections tie them to nbc and pbc. The gain stage ties them to
* the gates of diodes that carry 3 IB4 (vsine_core): its zn then saturates near +-3 IB4, so the
* loop's swing stays bounded and proportional to IB4 at any amplitude.
*
* Size parameters (the gain stage CCCII4 takes its own sizes, moderate inversion at L = 1 um, so
* that R1 with the capacitance at y stays a high pole; see vsine_core):
*   wtn/ltn  translinear NMOS M1, M3      wtp/ltp  translinear PMOS M2, M4   (ngtn, ngtp fingers)
*   wmn/lmn, wmp/lmp  Z-mirror NMOS and PMOS units (strong inversion, for match and speed)
*   wbn/lbn, wbp/lbp  IB sources (strong inversion, long for output resistance)
*   wcn/lcn, wcp/lcp  the two cascodes at zn (as the Z-mirror units in the sections; narrow and
*                     long in the gain stage, where they are also its current limit)
.subckt vsine_cccii y x zp zn ib cn cp nbc pbc avdd avss
+ wtn=20u ltn=0.5u ngtn=4 wtp=40u ltp=0.5u ngtp=8
+ wmn=2u lmn=1u wmp=4u lmp=1u wbn=2u lbn=4u wbp=4u lbp=4u wcn=2u lcn=1u wcp=4u lcp=1u

* --- IB distribution: ib is sourced into MB0 by vsine_bias (or by the AGC for CCCII4) ---
XMB0 ib  ib  avss avss sg13_hv_nmos w={wbn} l={lbn} ng=1  $ input diode, Vov about 0.24 V at 2 uA
XMB1 n2  ib  avss avss sg13_hv_nmos w={wbn} l={lbn} ng=1  $ IB sink under the PMOS diode M2
XMB2 nc  ib  avss avss sg13_hv_nmos w={wbn} l={lbn} ng=1  $ IB copy for the top source
XMB5 nc  nc  nb   avdd sg13_hv_pmos w={wbp} l={lbp} ng=1  $ level shift: holds XMB2's drain near MB0's
XMB3 nb  nb  avdd avdd sg13_hv_pmos w={wbp} l={lbp} ng=1  $ PMOS diode, W/L 1 for Vov near 0.25 V
XMB4 n1  nb  avdd avdd sg13_hv_pmos w={wbp} l={lbp} ng=1  $ IB source into the NMOS diode M1

* --- cascode bias: diode stacks at IB that repeat a Z diode and its cascode ---
XMB6 pbc ib  avss avss sg13_hv_nmos w={wbn} l={lbn} ng=1  $ IB sunk from the PMOS stack
XMS1 pbm pbm avdd avdd sg13_hv_pmos w={wmp} l={lmp} ng=1  $ as XMP3
XMS2 pbc pbc pbm  avdd sg13_hv_pmos w={wmp} l={lmp} ng=1  $ as XMC5
XMB7 nbc nb  avdd avdd sg13_hv_pmos w={wbp} l={lbp} ng=1  $ IB sourced into the NMOS stack
XMS3 nbc nbc nbm  avss sg13_hv_nmos w={wmn} l={lmn} ng=1  $ as XMC8
XMS4 nbm nbm avss avss sg13_hv_nmos w={wmn} l={lmn} ng=1  $ as XMN4

* --- translinear quad (weak inversion; bulks at the rails) ---
XM1 n1 n1 y  avss sg13_hv_nmos w={wtn} l={ltn} ng={ngtn}     $ NMOS diode at y
XM2 n2 n2 y  avdd sg13_hv_pmos w={wtp} l={ltp} ng={ngtp}     $ PMOS diode at y, 2x W for the weaker PMOS
XM3 d3 n1 x  avss sg13_hv_nmos w={wtn} l={ltn} ng={ngtn}     $ matched to M1: I3 = IB exp((Vy-Vx)/UT)
XM4 d4 n2 x  avdd sg13_hv_pmos w={wtp} l={ltp} ng={ngtp}     $ matched to M2: I4 = IB exp((Vx-Vy)/UT)

* --- Z mirrors: PMOS diode on I3, NMOS diode on I4; every copy cascoded (gates nbc, pbc), so
*     its drain sits at its diode's V_GS ---
XMP3 d3 d3 avdd avdd sg13_hv_pmos w={wmp} l={lmp} ng=1    $ I3 diode; small gate for a fast pole
XMP5 c5 d3 avdd avdd sg13_hv_pmos w={wmp} l={lmp} ng=1    $ I3 copy sourced into zp
XMC5 zp pbc c5  avdd sg13_hv_pmos w={wmp} l={lmp} ng=1    $ its cascode
XMP6 c6 d3 avdd avdd sg13_hv_pmos w={wmp} l={lmp} ng=1    $ I3 copy for the zn path
XMC6 e3 pbc c6  avdd sg13_hv_pmos w={wmp} l={lmp} ng=1    $ its cascode
XMN3 e3 e3 avss avss sg13_hv_nmos w={wmn} l={lmn} ng=1    $ I3 turned to an NMOS diode
XMN5 c7 e3 avss avss sg13_hv_nmos w={wmn} l={lmn} ng=1    $ I3 copy sunk from zn
XMC7 zn cn c7   avss sg13_hv_nmos w={wcn} l={lcn} ng=1   $ its cascode (gate cn: x, or a limit)

XMN4 d4 d4 avss avss sg13_hv_nmos w={wmn} l={lmn} ng=1    $ I4 diode
XMN6 c8 d4 avss avss sg13_hv_nmos w={wmn} l={lmn} ng=1    $ I4 copy sunk from zp: zp = I3 - I4
XMC8 zp nbc c8  avss sg13_hv_nmos w={wmn} l={lmn} ng=1    $ its cascode
XMN7 c9 d4 avss avss sg13_hv_nmos w={wmn} l={lmn} ng=1    $ I4 copy for the zn path
XMC9 e4 nbc c9  avss sg13_hv_nmos w={wmn} l={lmn} ng=1    $ its cascode
XMP4 e4 e4 avdd avdd sg13_hv_pmos w={wmp} l={lmp} ng=1    $ I4 turned to a PMOS diode
XMP7 c10 e4 avdd avdd sg13_hv_pmos w={wmp} l={lmp} ng=1   $ I4 copy sourced into zn: zn = I4 - I3
XMC10 zn cp c10 avdd sg13_hv_pmos w={wcp} l={lcp} ng=1    $ its cascode (gate cp: x, or a limit)
.ends vsine_cccii
