* core_loop: the drawn core's loop frequency at code {code}
* vsine_core alone with its tank (C1..C3, R1, R_L), its loop opened on the wire zp3 -> y4 by Tian's
* injection as in the loop bench, but with no device probe, so that it runs on the extracted core.
* IB4 is a fixed current, 1 uA in the first of five passes and then the critical value of the
* pass before. Prints f360_mhz (the frequency of 360 degrees), ib4crit_ua and tail_ratio (i4tail
* over the critical IB4), and none of them if the last pass is more than 5% off the critical IB4.
.include cells/vsine.sp

vavdd avdd 0 {vdd}
vvcm vcm 0 {0.5*vdd}
* the bench reference for IREF: 10 uA PTAT into the pin, from a source of 10 Mohm, with 5 pF
* of pad, ESD and trace at the pin. The source is lowered by the 10 Mohm's current, so the pin
* takes exactly 10 uA x T/300.15 K.
Biref avdd iref i=10u*(temper+273.15)/300.15-(v(avdd)-v(iref))/10Meg
Rirefp avdd iref 10Meg
Cirefp iref 0 5p
* controls at AVDD level: bias enabled, the code static
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*floor(code/8)}
Vbe be 0 {vdd}
* bias outputs into their loads: the AGC steering pair's source near avdd - 0.75 V for i4tail
vtail i4tail 0 {vdd-0.75}
vlv ivcm 0 0.85
vla iagc 0 0.85
vlb ibuf 0 0.85
* IB4 sourced into CCCII4's input diode
iib4 avdd ib4 dc 1u

xcore y1 y2 y3 y4 zp3 zp4 iref b0 b1 b2 b3 be ib4 i4tail ivcm iagc ibuf vcm avdd 0 vsine_core
xtank y1 y2 y3 y4 zp4 vcm 0 vsine_tank

* the break: y4 - zp3 = vinj, iinj into y4
vinj y4 zp3 dc 0 ac 1
iinj 0 y4 dc 0 ac 0

.control
set ibs = 1e-6
let pass = 0
while pass < 5
  alter iib4 dc = $ibs
  op
  let tail = i(vtail)
  set pop = $curplot
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 200 1k 100meg
  set pv = $curplot
  let vb1 = v(y4)
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 200 1k 100meg
  let vb1 = {$pv}.vb1
  let i2 = -i(vinj)
  let t = (i2+vb1)/(1+i2+vb1)
  let ph = 180/pi*(cph(t)-cph(t)[0])-180
  let mag = abs(t)
  meas ac f360 when ph=-360
  meas ac g360 find mag at=f360
  let ibnext = $ibs/g360
  set ibs = $&ibnext
  let pass = pass+1
end
* print the figures only if the last pass ran within 5% of the critical IB4
let f360_mhz = f360/1e6
let ib4crit_ua = $ibs*1e6
let tail = {$pop}.tail
let tail_ratio = tail/$ibs
if abs(g360-1) < 0.05
  echo "f360_mhz = $&f360_mhz"
  echo "ib4crit_ua = $&ib4crit_ua"
  echo "tail_ratio = $&tail_ratio"
else
  echo "core_loop: IB4 not converged to the critical value (loop gain $&g360 at f360)"
end
.endc
.end
