* vsine_bias bench: code DAC ib1..ib3 over the 16 codes, fixed currents, enables, compliance
vdd avdd 0 {vdd}
* the bench reference for IREF: 10 uA PTAT into the pin, from a source of 10 Mohm, with 5 pF
* of pad, ESD and trace at the pin. The source is lowered by the 10 Mohm's current, so the pin
* takes exactly 10 uA x T/300.15 K.
Biref avdd iref i=10u*(temper+273.15)/300.15-(v(avdd)-v(iref))/10Meg
Rirefp avdd iref 10Meg
Cirefp iref 0 5p
* code b3..b0 from a swept code value, each bit at AVDD level through 1 kohm
vcode code 0 dc 0
Bb0 sb0 0 V={vdd}*(floor(v(code)+0.5)-2*floor(floor(v(code)+0.5)/2))
Bb1 sb1 0 V={vdd}*(floor(floor(v(code)+0.5)/2)-2*floor(floor(v(code)+0.5)/4))
Bb2 sb2 0 V={vdd}*(floor(floor(v(code)+0.5)/4)-2*floor(floor(v(code)+0.5)/8))
Bb3 sb3 0 V={vdd}*(floor(floor(v(code)+0.5)/8)-2*floor(floor(v(code)+0.5)/16))
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rb3 sb3 b3 1k
ven sen 0 dc {vdd}
ren sen bias_en 1k
vos sos 0 dc {vdd}
ros sos osc_en 1k
* loads: the receiving NMOS diodes sit about 0.8 V above avss (ib1..ib3), 0.85 V (ivcm, iagc,
* ibuf); the AGC steering pair's common source about avdd - 0.75 V (i4tail)
vl1 ib1 0 dc 0.8
vl2 ib2 0 dc 0.8
vl3 ib3 0 dc 0.8
vlt i4tail 0 dc {vdd-0.75}
vlv ivcm 0 dc 0.85
vla iagc 0 dc 0.85
vlb ibuf 0 dc 0.85
xb iref b0 b1 b2 b3 bias_en osc_en ib1 ib2 ib3 i4tail ivcm iagc ibuf avdd 0 vsine_bias
.control
dc vcode 0 15 1
let i1 = i(vl1)*1e6
let i2 = i(vl2)*1e6
let i3 = i(vl3)*1e6
let ib0 = i1[0]
let ib15 = i1[15]
let ratio = ib15/ib0
let lsb = (ib15-ib0)/15
let stp = i1[1,15]-i1[0,14]
let dnl = vecmax(abs(stp/lsb-1))
let smin = vecmin(stp)
let mono = smin gt 0
let im = (i1+i2+i3)/3
let mt = vecmax(abs(i1-im)/im)
let mt = (mt+vecmax(abs(i2-im)/im)+abs(mt-vecmax(abs(i2-im)/im)))/2
let mt = (mt+vecmax(abs(i3-im)/im)+abs(mt-vecmax(abs(i3-im)/im)))/2
let mtp = mt*100
let it = i(vlt)[15]*1e6
let it0 = i(vlt)[0]*1e6
let iv = i(vlv)[15]*1e6
let ia = i(vla)[15]*1e6
let ibf = i(vlb)[15]*1e6
let itot = -i(vdd)[15]*1e6
let iout = i(vl1)[15]+i(vl2)[15]+i(vl3)[15]+i(vlt)[15]+i(vlv)[15]+i(vla)[15]+i(vlb)[15]
* own current: avdd current less the outputs (it includes the 10 uA reference)
let iown = itot - iout*1e6
echo "ib_code0_ua = $&ib0"
echo "ib_code15_ua = $&ib15"
echo "ib_ratio = $&ratio"
echo "dnl_lsb = $&dnl"
echo "monotonic = $&mono"
echo "ib_match_pct = $&mtp"
* signed deviation of ib2 and ib3 from ib1 at code 0 (lowest overdrive), for the sigma of a pair
let d12 = (i2[0]-i1[0])/i1[0]*100
let d13 = (i3[0]-i1[0])/i1[0]*100
echo "ib_pair12_pct = $&d12"
echo "ib_pair13_pct = $&d13"
echo "i4tail_ua = $&it"
echo "i4tail_code0_ua = $&it0"
echo "ivcm_ua = $&iv"
echo "iagc_ua = $&ia"
echo "ibuf_ua = $&ibf"
echo "idd_ua = $&itot"
echo "i_own_ua = $&iown"
* compliance at code 15: ib1 from avss + 0.3 V to avdd - 0.5 V, i4tail up to avdd - 0.6 V
alter vcode dc = 15
let vtop = v(avdd)[0]-0.5
dc vl1 0.3 $&vtop 0.05
let ic = i(vl1)
let icp = (vecmax(ic)-vecmin(ic))/ic[0]*100
echo "ib_compliance_pct = $&icp"
let vt0 = v(avdd)[0]-1.0
let vt1 = v(avdd)[0]-0.6
dc vlt $&vt0 $&vt1 0.05
let tc = i(vlt)
let tcp = (vecmax(tc)-vecmin(tc))/tc[0]*100
echo "i4tail_compliance_pct = $&tcp"
* oscillator off: ib1..ib3 and i4tail; bias off: every output (idd includes the reference)
alter vos dc = 0
op
let m = abs(i(vl1))
let m = (m+abs(i(vl2))+abs(m-abs(i(vl2))))/2
let m = (m+abs(i(vl3))+abs(m-abs(i(vl3))))/2
let m = (m+abs(i(vlt))+abs(m-abs(i(vlt))))/2
let mo = m*1e9
let iv2 = i(vlv)*1e6
echo "i_osc_off_na = $&mo"
echo "ivcm_osc_off_ua = $&iv2"
alter vos dc = $&v(avdd)
alter ven dc = 0
op
let m = abs(i(vl1))
let m = (m+abs(i(vl2))+abs(m-abs(i(vl2))))/2
let m = (m+abs(i(vl3))+abs(m-abs(i(vl3))))/2
let m = (m+abs(i(vlt))+abs(m-abs(i(vlt))))/2
let m = (m+abs(i(vlv))+abs(m-abs(i(vlv))))/2
let m = (m+abs(i(vla))+abs(m-abs(i(vla))))/2
let m = (m+abs(i(vlb))+abs(m-abs(i(vlb))))/2
let mb = m*1e9
let idb = -i(vdd)*1e6
echo "i_bias_off_na = $&mb"
echo "idd_bias_off_ua = $&idb"
.endc
.end
