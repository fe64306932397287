* model loop: the core's opened loop at code {code}, for the behavioural model's parameters.
* meas/model_bench.py puts the corner's header, the netlist of the core (extracted), the
* section cell (replicas) and the tank (cells/vsine.sp) before this text, and sets code, ibsec
* (IB(code) from the dac deck) and the gain stage's sizes (read from cells/vsine_core.sp).
* As benches/loop.sp: the loop is broken on the wire from zp3 to y4 by Tian's injection, at a
* fixed IB4 that two passes move from ib4start (0.4 I4TAIL, the preset) to the critical value.
* Then a replica section at ibsec and a replica gain stage at the critical IB4 are swept in DC
* for their X laws (xlaw.dat, x4law.dat).
vavdd avdd 0 {vdd}
* VCM from its own cell (schematic), fed by the core's ivcm, as in the oscillator; the
* replicas sit on an ideal vcmr
xvcmc vcm be ivcm avdd 0 vsine_vcm
vvcmr vcmr 0 {0.5*vdd}
* the bench reference for IREF: 10 uA PTAT into the pin, from a source of 10 Mohm, with 5 pF
* of pad, ESD and trace at the pin. The source is lowered by the 10 Mohm's current, so the pin
* takes exactly 10 uA x T/300.15 K.
Biref avdd iref i=10u*(temper+273.15)/300.15-(v(avdd)-v(iref))/10Meg
Rirefp avdd iref 10Meg
Cirefp iref 0 5p
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*floor(code/8)}
Vbe be 0 {vdd}
vtail i4tail 0 {vdd-0.75}
vla iagc 0 0.85
vlb ibuf 0 0.85
iib4 avdd ib4 dc 1u

xcore y1 y2 y3 y4 zp3 zp4 iref b0 b1 b2 b3 be ib4 i4tail ivcm iagc ibuf vcm avdd 0 vsine_core
xtank y1 y2 y3 y4 zp4 vcm 0 vsine_tank
vinj y4 zp3 dc 0 ac 1
.csparam ib4start = {ib4start}
iinj 0 y4 dc 0 ac 0

* replica section at IB(code): RX, zp and zn gains, its X law
irep avdd ibr dc {ibsec}
vry yr vcmr dc 0 ac 1
vrx xr vcmr dc 0
vrp zpr vcmr dc 0
vrn znr vcmr dc 0
xrep yr xr zpr znr ibr nbr pbr nbr pbr avdd 0 vsine_cccii
* replica gain stage (its zn cascodes at x, as the cccii4 bench), at IB4 set after the passes
ir4 avdd ib4r dc 1u
vy4 y4r vcmr dc 0
vx4 x4r vcmr dc 0
vp4 zp4r vcmr dc 0
vn4 zn4r vcmr dc 0
xr4 y4r x4r zp4r zn4r ib4r x4r x4r nb4r pb4r avdd 0 vsine_cccii @XC4SIZES@
* replica tank: C1 and R1 at the corner
vct t1 vcmr dc 0 ac 1
vrt t4 vcmr dc 0 ac 1
xtr t1 vcmr vcmr t4 vcmr vcmr 0 vsine_tank

.control
set wr_singlescale
set wr_vecnames
set ibs = $&ib4start
let pass = 0
while pass < 2
  alter iib4 dc = $ibs
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 40 10k 100meg
  set pv = $curplot
  let vb1 = v(y4)
  let h1 = v(y1)/v(y4)
  let h2 = v(y2)/v(y1)
  let h3 = v(y3)/v(y2)
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 40 10k 100meg
  let vb1 = {$pv}.vb1
  let i2 = -i(vinj)
  let v2 = v(y4)
  let t = (i2+vb1)/(1+i2+vb1)
  let ph = 180/pi*(cph(t)-cph(t)[0])-180
  let mag = abs(t)
  meas ac f360 when ph=-360
  meas ac g360 find mag at=f360
  let ibnext = $ibs/g360
  set ibs = $&ibnext
  let pass = pass+1
end
let ya = vb1/v2
let yb = (1+i2)/v2
let g = (i2+vb1)/v2
let w = 2*pi*frequency
let rx = 1/abs(real(i(vrx)))
let gzpv = real(i(vrp))/real(i(vrx))
let gznv = real(i(vrn))/real(i(vrx))
let c1 = -imag(i(vct))/w
let r1 = -1/real(i(vrt))
let c4 = imag(ya+yb)/w
let pgain = 180/pi*cph({$pv}.h1)
let pgain = pgain-360*floor((pgain+360)/360)
let psec2 = 180/pi*cph({$pv}.h2)
let psec3 = 180/pi*cph({$pv}.h3)
let pz3 = 180/pi*cph(g/({$pv}.h1*{$pv}.h2*{$pv}.h3))
let py4 = -180/pi*cph(ya+yb)
meas ac rx_ohm find rx at=1e5
meas ac gzp find gzpv at=1e5
meas ac gzn find gznv at=1e5
meas ac c1_f find c1 at=1e6
meas ac r1_ohm find r1 at=1e5
meas ac c4_f find c4 at=f360
meas ac pgain_deg find pgain at=f360
meas ac psec2_deg find psec2 at=f360
meas ac psec3_deg find psec3 at=f360
meas ac pz3_deg find pz3 at=f360
meas ac py4_deg find py4 at=f360
let f360_hz = f360
let ib4crit_a = $ibs
echo "f360_hz = $&f360_hz"
echo "ib4crit_a = $&ib4crit_a"
echo "rx_ohm = $&rx_ohm"
echo "gzp = $&gzp"
echo "gzn = $&gzn"
echo "c1_f = $&c1_f"
echo "r1_ohm = $&r1_ohm"
echo "c4_f = $&c4_f"
echo "pgain_deg = $&pgain_deg"
echo "psec2_deg = $&psec2_deg"
echo "psec3_deg = $&psec3_deg"
echo "pz3_deg = $&pz3_deg"
echo "py4_deg = $&py4_deg"
* the X laws: the replica section at IB(code), the replica gain stage at the critical IB4
dc vry -0.2 0.2 0.004
let ix = i(vrx)
wrdata xlaw.dat ix
alter ir4 dc = $ibs
op
let gm4 = @n.xr4.xmb0.nsg13_hv_nmos[gm]
echo "gm4_s = $&gm4"
dc vy4 -0.2 0.2 0.004
let ix4 = i(vx4)
wrdata x4law.dat ix4
.endc
.end
