* model agc: the amplitude loop's operating points at code {code}, for the behavioural model.
* meas/model_bench.py puts the corner's header and the AGC cell (schematic) before this text,
* sets i4t (I4TAIL(code), from the dac deck), and adds replicas of the loop's passives
* (the PI, the detector filter, the hold timer, the release and the ib4 capacitor,
* their sizes read from the cells), each driven by an AC source of its own.
.option rshunt=1e12
vavdd avdd 0 {vdd}
Bib avdd iagc I=10u*(temper+273.15)/300.15
Bi4 avdd i4tail I={i4t}
Vib4 ib4 0 0.6
Vvcm vcm 0 {vdd/2}
Vsense sense 0 {vdd/2}
ven en 0 {vdd}
voe oe 0 dc 0
* stl (COIL settled, from the ready cell) tied high, as in a settled standby
vb3 b3 0 {code >= 8 ? vdd : 0}
vb3b b3b 0 {code >= 8 ? 0 : vdd}
xagc sense vcm i4tail ib4 oe en en b3 b3b iagc avdd 0 vsine_agc
* vint forced for the steering's levels (off in standby)
Vfv fv 0 dc 0
Sfv xagc.vint fv sfv 0 swf
Vsfv sfv 0 dc 0
.model swf sw vt=0.5 vh=0.1 ron=1 roff=1e13
@PASSIVES@
.control
* standby: the taps, the floor and the detectors' slopes
op
let vr = v(xagc.vrp)-v(vcm)
let vbl = v(xagc.vb)-v(xagc.vbl)
let vb = v(xagc.vb)
let vpre = v(xagc.vb)-v(xagc.vbp)
let vbp = v(xagc.vbp)
let ifl = i(vib4)
let nutn = @n.xagc.xmd1.nsg13_hv_nmos[ids]/@n.xagc.xmd1.nsg13_hv_nmos[gm]
let nutp = @n.xagc.xmd3.nsg13_hv_pmos[ids]/@n.xagc.xmd3.nsg13_hv_pmos[gm]
echo "vr_v = $&vr"
echo "vbl_v = $&vbl"
echo "vpre_v = $&vpre"
echo "ifl_a = $&ifl"
echo "nutn_v = $&nutn"
echo "nutp_v = $&nutp"
* running, vint forced at vbp (the preset) and at avss (the steering's top)
alter voe dc = $&v(avdd)
alter vsfv dc = 1
alter vfv dc = $&vbp
op
let ipre = i(vib4)
let it7 = abs(@n.xagc.xmt7.nsg13_hv_pmos[ids])
let it8 = abs(@n.xagc.xmt8.nsg13_hv_nmos[ids])
let iota = it7+it8
echo "ipre_a = $&ipre"
echo "iota_a = $&iota"
alter vfv dc = 0
op
let imax = i(vib4)
echo "imax_a = $&imax"
ac lin 1 1meg 1meg
@PASSIVE_PRINTS@
.endc
.end
