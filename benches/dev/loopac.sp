* loopac: loop gain of the core, broken at zn4 -> y1 (design check only)
vdd avdd 0 {vdd}
vss avss 0 0
vcm vcm 0 {0.5*vdd}
bib1 avdd ib1 i=(11+2*code)*50n*(temper+273.15)/300.15
bib2 avdd ib2 i=(11+2*code)*50n*(temper+273.15)/300.15
bib3 avdd ib3 i=(11+2*code)*50n*(temper+273.15)/300.15
bib4 avdd ib4 i=k4*2.0u*(temper+273.15)/300.15
.param k4=1.5
iinj vcm y1 dc 0 ac 1
xc1 y1 vcm y2 y1 ib1 avdd avss vsine_cccii
xc2 y2 vcm y3 y2 ib2 avdd avss vsine_cccii
xc3 y3 vcm zp3 y3 ib3 avdd avss vsine_cccii
vi3 zp3 y4 0
xc4 y4 vcm zp4 zn4 ib4 avdd avss vsine_cccii wtn=2.6u ltn=2u ngtn=1 wtp=11.8u ltp=2u ngtp=2 wmn=4u lmn=2u wmp=8u lmp=2u
vzn4 zn4 vcmz 0
vcmz vcmz 0 {0.5*vdd}
xcap1 y1 vcm cap_cmim w=81.6u l=81.6u
xcap2 y2 vcm cap_cmim w=81.6u l=81.6u
xcap3 y3 vcm cap_cmim w=81.6u l=81.6u
xr1 y4 vcm avss rppd w=0.5u l=288u b=0
xrl zp4 vcm avss rppd w=0.5u l=346u b=0
.control
op
print v(y1) v(y2) v(y3) v(y4) v(zp4) i(vi3) i(vzn4) v(xc4.n1) v(xc4.n2) v(xc4.d3) v(xc4.d4) v(xc4.nb) v(ib4) v(xc1.n1) v(xc1.n2) v(xc1.d3) v(xc1.d4) v(ib1)
ac dec 50 100k 20meg
let t = i(vzn4)
let ph = 180/pi*cph(t)
let mag = abs(t)
let phr = ph - ph[0]
meas ac f180 when phr=-180
meas ac g180 find mag at=f180
meas ac gdc find mag at=100k
let gs = abs(i(vi3))
let g4 = abs(i(vzn4)/i(vi3))
meas ac gsec find gs at=100k
meas ac g4dc find g4 at=100k
.endc
.end
