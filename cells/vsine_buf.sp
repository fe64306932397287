* vsine_buf: class-AB coil buffer, unity gain
*
* in     input, VCM +-200 mV from the 180 kohm R_L of the third section
* out    COIL pin, through a 10 ohm isolation resistor
* en     1 (avdd) = on; 0 = all currents off, out high-impedance
* ibias  10 uA PTAT sourced into the pin, terminated here in an NMOS diode
*
* Two stages: a PMOS-input folded cascode whose output branch holds a floating class-AB control
* (MAP/MAN), then common-source push-pull output devices MOP/MON, Miller-compensated from the
* output-stage node o to both gates. Feedback is taken at o, before the isolation resistor, so a
* pure capacitive or shorted coil sees 10 ohm in series and the loop keeps its phase margin.
.subckt vsine_buf in out en ibias avdd avss

* ---- enable: AVDD-level inverter, static current zero
XMIP enb en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMIN enb en avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---- bias input: the pin keeps its diode; the mirror line nb is passed or grounded
XMB ibias ibias avss avss sg13_hv_nmos w=10u l=2u ng=2     ; 10 uA unit, L=2u for matching, IC 2 for low VDSAT
XSNB ibias en nb avss sg13_hv_nmos w=1u l=0.45u ng=1       ; pass, on when en high
XPNB nb enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1       ; nb to avss when off

* NMOS mirror outputs from nb (10u/2u = 10 uA)
XMN1A fa nb avss avss sg13_hv_nmos w=35u l=2u ng=7         ; folding sink, 20 uA pair half + 10 uA branch
XMN1B fr nb avss avss sg13_hv_nmos w=35u l=2u ng=7
XMNP pb nb avss avss sg13_hv_nmos w=10u l=2u ng=2           ; 10 uA into the PMOS mirror diode
XMNCP vcp nb avss avss sg13_hv_nmos w=10u l=2u ng=2         ; 10 uA out of the PMOS cascode bias diode
XMNAB vabp nb avss avss sg13_hv_nmos w=10u l=2u ng=2        ; 10 uA out of the PMOS class-AB stack

* PMOS mirror from pb, 25u/1u per 10 uA: moderate inversion so the tail keeps 0.2 V at 3.0 V, ss
XMPB pb pb avdd avdd sg13_hv_pmos w=25u l=1u ng=5
XPPB pb en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1        ; pb to avdd when off
XMT tail pb avdd avdd sg13_hv_pmos w=100u l=1u ng=20       ; tail 40 uA
XMPCN vcn pb avdd avdd sg13_hv_pmos w=25u l=1u ng=5        ; 10 uA into the NMOS cascode bias diode
XMPAB vabn pb avdd avdd sg13_hv_pmos w=50u l=1u ng=10      ; 10 uA into the NMOS class-AB stack

* ---- input followers: NMOS, 20 uA each. The 180 kohm source sees only the follower's bootstrapped
* gate, and the pair's Cgs (about 100 fF) is driven from 1/gm = 5 kohm instead of from 180 kohm:
* without them the tail pulls the input gate up above 7 MHz and the loop loses half its gm.
* They also shift the pair's common mode down 0.7 V, off the PMOS pair's upper headroom.
XSFI sfd in inb avss sg13_hv_nmos w=20u l=0.5u ng=2        ; IC about 1: VGS 0.72 V at ss, -40 C
XSFF sfd fb fbb avss sg13_hv_nmos w=20u l=0.5u ng=2        ; matched follower on the feedback side
XPSF sfd enb avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1      ; follower supply, open when off (40 mV drop on)
XNSI inb enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1      ; off: follower outputs to avss
XNSF fbb enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
XMSI inb nb avss avss sg13_hv_nmos w=20u l=2u ng=4
XMSF fbb nb avss avss sg13_hv_nmos w=20u l=2u ng=4

* ---- input pair: PMOS, bulk on the tail
XM1A fa fbb tail tail sg13_hv_pmos w=80u l=0.5u ng=8       ; 20 uA, IC about 2: gm about 320 uS
XM1B fr inb tail tail sg13_hv_pmos w=80u l=0.5u ng=8

* ---- folded cascode
XMCN vcn vcn avss avss sg13_hv_nmos w=1u l=1.5u ng=1       ; cascode bias: folding nodes near 0.35 V
XMN2A na vcn fa avss sg13_hv_nmos w=8u l=1u ng=2
XMN2B gn vcn fr avss sg13_hv_nmos w=8u l=1u ng=2
XNFA fa enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1       ; off: folding nodes to avss
XNFR fr enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
XNTL tail enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1      ; off: tail to avss, pair off
XPNA na en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1        ; off: top mirror off
XMCP vcp vcp avdd avdd sg13_hv_pmos w=2u l=0.75u ng=1      ; cascode bias: top mirror VSD near 0.3 V
XNCN vcn enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1      ; off: cascodes off, nodes defined
XPCP vcp en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMP1A pa na avdd avdd sg13_hv_pmos w=10u l=0.5u ng=2       ; top mirror, 12 uA; short L keeps its pole high
XMP1B pr na avdd avdd sg13_hv_pmos w=10u l=0.5u ng=2
XMP2A na vcp pa avdd sg13_hv_pmos w=10u l=0.5u ng=2
XMP2B gp vcp pr avdd sg13_hv_pmos w=10u l=0.5u ng=2

* ---- floating class-AB control and its translinear stacks
XMAP gn vabp gp avdd sg13_hv_pmos w=8u l=1u ng=2           ; about 5 uA each in the quiescent branch
XMAN gp vabn gn avss sg13_hv_nmos w=4u l=1u ng=1
XMANR vabn vabn xn avss sg13_hv_nmos w=16u l=1u ng=4       ; 2x MAN at 10 uA: equal density
XMONR xn xn avss avss sg13_hv_nmos w=5u l=0.45u ng=2      ; one finger of MON
XMOPR yp yp avdd avdd sg13_hv_pmos w=6u l=0.45u ng=1       ; one finger of MOP
XMAPR vabp vabp yp avdd sg13_hv_pmos w=16u l=1u ng=4       ; 2x MAP at 10 uA
XPAB vabp en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1      ; off: MAP gate high
XNAB vabn enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1     ; off: MAN gate low
XPGP gp en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1        ; off: MOP gate high
XNGN gn enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1       ; off: MON gate low

* ---- output stage: 30 fingers against one replica finger, 300 uA quiescent
XMOP o gp avdd avdd sg13_hv_pmos w=162u l=0.45u ng=27
XMON o gn avss avss sg13_hv_nmos w=67.5u l=0.45u ng=27
XRZP gp gpz avss rppd w=1u l=14u b=0                       ; 3.6 kohm: LHP zero near 70 MHz over p2
XCCP gpz o cap_cmim w=20u l=20u                            ; Miller, 0.6 pF each side: GBW 32 MHz
XRZN gn gnz avss rppd w=1u l=14u b=0
XCCN gnz o cap_cmim w=20u l=20u

* ---- isolation resistor 10 ohm: 8 squares of 4.8u wide rppd in parallel pairs
XRISO o out avss rppd w=20u l=0.75u b=0

* ---- feedback route from o to the inverting gate, and wire loads
Rwfb o fb 5                                                 ; route resistance, metal
Cwfb fb avss 30f
Cwin in avss 15f
Cwo o avss 30f
Cwgp gp avss 20f
Cwgn gn avss 20f
.ends vsine_buf
