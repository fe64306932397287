* loopagc: core loop + AGC with bench biases and a bench unity buffer (design check only)
vdd avdd 0 {vdd}
vss avss 0 0
vcm vcm 0 {0.5*vdd}
bib1 avdd ib1 i=(11+2*code)*50n*(temper+273.15)/300.15
bib2 avdd ib2 i=(11+2*code)*50n*(temper+273.15)/300.15
bib3 avdd ib3 i=(11+2*code)*50n*(temper+273.15)/300.15
bi4 avdd i4tail i=4.5u*(temper+273.15)/300.15
biag avdd iagc i=10u*(temper+273.15)/300.15
voe oe 0 pulse(0 3.3 5u 2n 2n 1 2)
ven en 0 3.3
xc1 y1 vcm y2 y1 ib1 avdd avss vsine_cccii
xc2 y2 vcm y3 y2 ib2 avdd avss vsine_cccii
xc3 y3 vcm zp3 y3 ib3 avdd avss vsine_cccii
vi3 zp3 y4 0
xc4 y4 vcm zp4 y1 ib4 avdd avss vsine_cccii wtn=10u ltn=1u ngtn=2 wtp=20u ltp=1u ngtp=4 wmn=4u lmn=2u wmp=8u lmp=2u
xcap1 y1 vcm cap_cmim w=81.6u l=81.6u
xcap2 y2 vcm cap_cmim w=81.6u l=81.6u
xcap3 y3 vcm cap_cmim w=81.6u l=81.6u
xr1 y4 vcm avss rppd w=0.5u l=288u b=0
xrl zp4 vcm avss rppd w=0.5u l=346u b=0
* hold and kick stand-ins
sh1 y1 vcm 0 oe swh
sh2 y2 vcm 0 oe swh
sh3 y3 vcm 0 oe swh
.model swh sw vt=-1.6 vh=0.1 ron=1k roff=1e12
ckick oe y1 6f
ebuf coil 0 zp4 0 1
xagc coil vcm i4tail ib4a oe en iagc avdd avss vsine_agc
vib4 ib4a ib4 0
.control
set wr_singlescale
set wr_vecnames
tran 20n 100u
let vc = v(coil)-v(vcm)
let i3 = i(vi3)
wrdata loopagc.dat vc i3 v(xagc.vint) v(xagc.detf) v(xagc.reff) v(y1) v(y4) i(vib4) v(ib4) v(xagc.nci) v(xagc.fq)
meas tran vpp pp v(coil) from=50u to=60u
.endc
.end
