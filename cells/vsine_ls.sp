* vsine_ls: DVDD-to-AVDD level shifter for one control bit.
* out = in at AVDD level, outb = its complement. No static current in either state.
* With DVDD absent (dvdd = 0 V, in = 0 V) the only DC solution is out = 0, outb = avdd; the
* latch is steered there by device leakage (MPK), never by a bias current.
.subckt vsine_ls in out outb dvdd avdd avss
* DVDD-side buffer (LV devices): inb = not in, ind = in; both are 0 V when dvdd is absent.
XLP1 inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
XLN1 inb in avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLP2 ind inb dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
XLN2 ind inb avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Cross-coupled latch. Pull-downs at VGS = 1.08 V sink about 65 uA at ss -40 C, far above
* what the 0.5u/1u loads can source at VSG = 3.6 V, so the latch flips at every corner.
XMNA na ind avss avss sg13_hv_nmos w=2u l=0.45u ng=1
XMNB nb inb avss avss sg13_hv_nmos w=2u l=0.45u ng=1
XMPA na nb avdd avdd sg13_hv_pmos w=0.5u l=1u ng=1
XMPB nb na avdd avdd sg13_hv_pmos w=0.5u l=1u ng=1
* DVDD-absent default: MPK (VGS = 0, always off) only leaks into na. While dvdd is present
* MNA or MPA holds na hard and MPK adds leakage current only. With dvdd = 0 V both pull-downs
* are off: na is then held by nothing but leakage, and MPK (22 squares, 10 um of drain
* junction) leaks far more than MNA, so na rises, out falls past the inverter threshold and
* the latch completes the flip: MNK, also always off, leaks nb low once MPB is off. Leakage
* alone resets it: 35 us at 125 C, 36 ms at 27 C, 6 s at -40 C. At AVDD power-up with dvdd
* absent, na rises with avdd through MPK's drain-nwell capacitance: out stays low.
XMPK na avdd avdd avdd sg13_hv_pmos w=10u l=0.45u ng=1
XMNK nb avss avss avss sg13_hv_nmos w=4u l=0.45u ng=1
* Outputs: out = not na, outb = not out, so the pair stays complementary even where the
* leakage reset has only lifted na past the inverter threshold (ss, -40 C). Sized for 50 fF.
XMPO out na avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1
XMNO out na avss avss sg13_hv_nmos w=1u l=0.45u ng=1
XMPOB outb out avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1
XMNOB outb out avss avss sg13_hv_nmos w=1u l=0.45u ng=1
.ends vsine_ls
