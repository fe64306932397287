* vsine_vcm: common-mode source of vsine, vcm about 0.5 avdd.
* An rppd divider, gated by en, sets vref; an open-loop class-AB follower (a complementary
* output pair whose gates are held one VGS above and one VSG below vref by a diode string
* biased from ibias) copies it to vcm. Output impedance about 1/(gms_n + gms_p) ~ Ut/(2*Iq)
* with Iq PTAT, so it holds over temperature: about 420 ohm to 20 MHz. Current about 77 uA.
* en low: divider open, every current off, vref, vcm and the follower's gates at avss.
* Device w is the total width, split into ng fingers.
.subckt vsine_vcm vcm en ibias avdd avss

* ---- enable ----
XIP1 enb en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XIN1 enb en avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---- divider: THE RATIO CHOICE ----
* 20 equal rppd units of 33 kohm (0.5u x 63.5u, 127 squares), 0.66 Mohm in all, 5 uA at
* 3.3 V. vref = NBOT/20 of avdd: now 10 below and 10 above (0.50). Move units across the
* tap for 0.45 (9/11) or 0.55 (11/9).
XSDP dtop enb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1
XRT01 dtop t01 avss rppd w=0.5u l=63.5u b=0
XRT02 t01 t02 avss rppd w=0.5u l=63.5u b=0
XRT03 t02 t03 avss rppd w=0.5u l=63.5u b=0
XRT04 t03 t04 avss rppd w=0.5u l=63.5u b=0
XRT05 t04 t05 avss rppd w=0.5u l=63.5u b=0
XRT06 t05 t06 avss rppd w=0.5u l=63.5u b=0
XRT07 t06 t07 avss rppd w=0.5u l=63.5u b=0
XRT08 t07 t08 avss rppd w=0.5u l=63.5u b=0
XRT09 t08 t09 avss rppd w=0.5u l=63.5u b=0
XRT10 t09 vref avss rppd w=0.5u l=63.5u b=0
XRB10 vref b09 avss rppd w=0.5u l=63.5u b=0
XRB09 b09 b08 avss rppd w=0.5u l=63.5u b=0
XRB08 b08 b07 avss rppd w=0.5u l=63.5u b=0
XRB07 b07 b06 avss rppd w=0.5u l=63.5u b=0
XRB06 b06 b05 avss rppd w=0.5u l=63.5u b=0
XRB05 b05 b04 avss rppd w=0.5u l=63.5u b=0
XRB04 b04 b03 avss rppd w=0.5u l=63.5u b=0
XRB03 b03 b02 avss rppd w=0.5u l=63.5u b=0
XRB02 b02 b01 avss rppd w=0.5u l=63.5u b=0
XRB01 b01 dbot avss rppd w=0.5u l=63.5u b=0
XSDN dbot en avss avss sg13_hv_nmos w=2u l=0.45u ng=1
XSRF vref enb avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---- bias: ibias (10 uA PTAT) into its own NMOS diode, 1 uA fingers of 2u/8u ----
XMB ibias ibias avss avss sg13_hv_nmos w=20u l=8u ng=10
XSBN ibias en vgb avss sg13_hv_nmos w=1u l=0.45u ng=1
XSBP ibias enb vgb avdd sg13_hv_pmos w=1u l=0.45u ng=1
XSBG vgb enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
* 5 uA copies (5 fingers): the PMOS rail diode, the string's top source and bottom sink
XMBN1 vgp vgb avss avss sg13_hv_nmos w=10u l=8u ng=5
XMBP vgp vgp avdd avdd sg13_hv_pmos w=15u l=3u ng=5
XSGP vgp en avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1
XMBT ng vgp avdd avdd sg13_hv_pmos w=15u l=3u ng=5
XMBB pg vgb avss avss sg13_hv_nmos w=10u l=8u ng=5

* ---- class-AB follower ----
* Bias string: 5 uA from XMBT through the NMOS diode XMND and the PMOS diode XMPD into XMBB.
* Their common node is vref itself, so the diodes sit at the output pair's own source
* potential (same body effect for XMND and XMNO; PMOS bulks on their sources) and
* vcm = vref to within the density match (8 mV). Outputs at 10x the diodes' width, Iq about
* 62 uA PTAT (12x: the outputs' larger VDS), in moderate inversion for the most gm per uA;
* 1/gms about 370 ohm at DC.
* The few tenths of a uA by which top and bottom differ flow into the divider.
XMND ng ng vref avss sg13_hv_nmos w=15u l=0.5u ng=3
XMPD pg pg vref vref sg13_hv_pmos w=40u l=0.5u ng=8
XMNO avdd ng vcm avss sg13_hv_nmos w=150u l=0.5u ng=30
XMPO avss pg vcm vcm sg13_hv_pmos w=400u l=0.5u ng=80
* vref decoupling, 4 pF: the output pair's Cgs (0.7 pF) drags its gates, and vref with them,
* along with vcm at MHz; 4 pF keeps that to about 12% of the swing. tau 0.7 us with the divider.
XCRF vref avss cap_cmim w=52u l=52u
* off: every node of the follower to avss (pg too, so no PMOS junction is forward biased)
XSNG ng enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
XSPG pg enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
XSVC vcm enb avss avss sg13_hv_nmos w=1u l=0.45u ng=1
.ends vsine_vcm
