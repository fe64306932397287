* loop: the core's loop gain at code {code}
* The loop is broken on the wire from zp3 to y4 by Tian's injection (a series voltage source and a
* shunt current source, one AC run each), so both sides keep their true loads and the DC loop
* stays closed. IB4 is a fixed current, 1 uA in the first of three passes and then the critical
* value of the pass before. A replica section and a replica tank give RX and C at the corner for
* the ideal loop.
.include cells/vsine_core.sp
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
btk tk 0 v=temper+273.15

xcore y1 y2 y3 y4 zp3 zp4 iref b0 b1 b2 b3 be ib4 i4tail ivcm iagc ibuf vcm avdd 0 vsine_core
xtank y1 y2 y3 y4 zp4 vcm 0 vsine_tank

* the break: y4 - zp3 = vinj, iinj into y4
vinj y4 zp3 dc 0 ac 1
iinj 0 y4 dc 0 ac 0

* replica section at the DAC's IB, set in the control block from the core's own IB1
irep avdd ibr dc 1u
vry yr vcm dc 0 ac 1
vrx xr vcm dc 0
vrp zpr vcm dc 0
vrn znr vcm dc 0
xrep yr xr zpr znr ibr nbr pbr nbr pbr avdd 0 vsine_cccii
* replica tank: C1 and R1 at the corner
vct t1 vcm dc 0 ac 1
vrt t4 vcm dc 0 ac 1
xtr t1 vcm vcm t4 vcm vcm 0 vsine_tank

.control
set ibs = 1e-6
let pass = 0
while pass < 3
  alter iib4 dc = $ibs
  op
  set pop = $curplot
  let ut = 1.380649e-23*v(tk)/1.602177e-19
  let ib1 = @n.xcore.xc1.xmb0.nsg13_hv_nmos[ids]
  let tail = i(vtail)
  let mib4 = abs(@n.xcore.xc4.xmb1.nsg13_hv_nmos[vds])-abs(@n.xcore.xc4.xmb1.nsg13_hv_nmos[vdss])
  let mib4p = abs(@n.xcore.xc4.xmb4.nsg13_hv_pmos[vds])-abs(@n.xcore.xc4.xmb4.nsg13_hv_pmos[vdss])
  alter irep dc = $&ib1
  alter vinj ac = 1
  alter iinj ac = 0
  ac dec 200 1k 100meg
  set pv = $curplot
  let vb1 = v(y4)
  let h1 = v(y1)/v(y4)
  let h2 = v(y2)/v(y1)
  let h3 = v(y3)/v(y2)
  alter vinj ac = 0
  alter iinj ac = 1
  ac dec 200 1k 100meg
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
* the split at f360: the gain stage with section 1's loss, sections 2 and 3, zp3, the y4 node
let ya = vb1/v2
let yb = (1+i2)/v2
let g = (i2+vb1)/v2
let w = 2*pi*frequency
let rx = 1/abs(real(i(vrx)))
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
meas ac c1_f find c1 at=1e6
meas ac r1_ohm find r1 at=1e5
meas ac c4_f find c4 at=f360
meas ac pgain_deg find pgain at=f360
meas ac psec2_deg find psec2 at=f360
meas ac psec3_deg find psec3 at=f360
meas ac pz3_deg find pz3 at=f360
meas ac py4_deg find py4 at=f360

let f360_mhz = f360/1e6
let gain_at_f360 = g360
let ib4crit_ua = $ibs*1e6
let ut = {$pop}.ut
let ib1 = {$pop}.ib1
let tail = {$pop}.tail
let mib4 = {$pop}.mib4
let mib4p = {$pop}.mib4p
let margin_ib4_v = (mib4+mib4p-abs(mib4-mib4p))/2
let ib_ua = ib1*1e6
let rx_ratio = rx_ohm/(ut/(2*ib1))
let c_pf = c1_f*1e12
let r1_kohm = r1_ohm/1e3
let cy4_ff = c4_f*1e15
let fp = 1/(2*pi*rx_ohm*c1_f)
let fideal_mhz = sqrt(3)*fp/1e6
let fidealrx_mhz = sqrt(3)/(2*pi*(ut/(2*ib1))*c1_f)/1e6
let asec = 180/pi*atan(f360/fp)
let excess_deg = 180-3*asec
let ex_gain_deg = -180-asec-pgain_deg
let ex_sec_deg = -asec-psec2_deg-asec-psec3_deg-pz3_deg
let ex_y4_deg = -py4_deg
let fy4_mhz = 1/(2*pi*r1_ohm*c4_f)/1e6
let exrate_gain = ex_gain_deg/f360_mhz
let exrate_sec = ex_sec_deg/f360_mhz
let exrate_y4 = ex_y4_deg/f360_mhz
let tail_ua = tail*1e6
let tail_ratio = tail/$ibs
echo "f360_mhz = $&f360_mhz"
echo "gain_at_f360 = $&gain_at_f360"
echo "ib4crit_ua = $&ib4crit_ua"
echo "ib_ua = $&ib_ua"
echo "rx_ratio = $&rx_ratio"
echo "c_pf = $&c_pf"
echo "r1_kohm = $&r1_kohm"
echo "cy4_ff = $&cy4_ff"
echo "fy4_mhz = $&fy4_mhz"
echo "fideal_mhz = $&fideal_mhz"
echo "fidealrx_mhz = $&fidealrx_mhz"
echo "excess_deg = $&excess_deg"
echo "ex_gain_deg = $&ex_gain_deg"
echo "ex_sec_deg = $&ex_sec_deg"
echo "ex_y4_deg = $&ex_y4_deg"
echo "exrate_gain_deg_per_mhz = $&exrate_gain"
echo "exrate_sec_deg_per_mhz = $&exrate_sec"
echo "exrate_y4_deg_per_mhz = $&exrate_y4"
echo "i4tail_ua = $&tail_ua"
echo "tail_ratio = $&tail_ratio"
echo "margin_ib4_v = $&margin_ib4_v"
.endc
.end
