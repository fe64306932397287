* model dac: the bias cell's IB(code) and I4TAIL(code) over the 16 codes, for the behavioural
* model. meas/model_bench.py puts the corner's header and the bias cell (cells/vsine_bias.sp)
* before this text. The loads are those of benches/dac.sp.
vdd avdd 0 {vdd}
* the bench reference for IREF: 10 uA PTAT into the pin, from a source of 10 Mohm, with 5 pF
* of pad, ESD and trace at the pin. The source is lowered by the 10 Mohm's current, so the pin
* takes exactly 10 uA x T/300.15 K.
Biref avdd iref i=10u*(temper+273.15)/300.15-(v(avdd)-v(iref))/10Meg
Rirefp avdd iref 10Meg
Cirefp iref 0 5p
vcode code 0 dc 0
Bb0 sb0 0 V={vdd}*(floor(v(code)+0.5)-2*floor(floor(v(code)+0.5)/2))
Bb1 sb1 0 V={vdd}*(floor(floor(v(code)+0.5)/2)-2*floor(floor(v(code)+0.5)/4))
Bb2 sb2 0 V={vdd}*(floor(floor(v(code)+0.5)/4)-2*floor(floor(v(code)+0.5)/8))
Bb3 sb3 0 V={vdd}*(floor(floor(v(code)+0.5)/8)-2*floor(floor(v(code)+0.5)/16))
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rb3 sb3 b3 1k
ven en 0 dc {vdd}
vl1 ib1 0 dc 0.8
vl2 ib2 0 dc 0.8
vl3 ib3 0 dc 0.8
vlt i4tail 0 dc {vdd-0.75}
vlv ivcm 0 dc 0.85
vla iagc 0 dc 0.85
vlb ibuf 0 dc 0.85
xb iref b0 b1 b2 b3 en en ib1 ib2 ib3 i4tail ivcm iagc ibuf avdd 0 vsine_bias
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 15 1
let ib = (i(vl1)+i(vl2)+i(vl3))/3
let i4t = i(vlt)
wrdata dac.dat ib i4t
.endc
.end
