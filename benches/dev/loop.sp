* loop: the four CCCIIs with C1..C3, R1 and R_L, ideal bench biases (design check only)
vdd avdd 0 {vdd}
vss avss 0 0
vcm vcm 0 {0.5*vdd}
bib1 avdd ib1 i=(11+2*code)*50n*(temper+273.15)/300.15
bib2 avdd ib2 i=(11+2*code)*50n*(temper+273.15)/300.15
bib3 avdd ib3 i=(11+2*code)*50n*(temper+273.15)/300.15
bib4 avdd ib4 i=k4*2.0u*(temper+273.15)/300.15
.param k4=1.0
xc1 y1 vcm y2 y1 ib1 avdd avss vsine_cccii
xc2 y2 vcm y3 y2 ib2 avdd avss vsine_cccii
xc3 y3 vcm zp3 y3 ib3 avdd avss vsine_cccii
vi3 zp3 y4 0
xc4 y4 vcm zp4 y1 ib4 avdd avss vsine_cccii wtn=2.6u ltn=2u ngtn=1 wtp=11.8u ltp=2u ngtp=2 wmn=4u lmn=2u wmp=8u lmp=2u
xcap1 y1 vcm cap_cmim w=81.6u l=81.6u
xcap2 y2 vcm cap_cmim w=81.6u l=81.6u
xcap3 y3 vcm cap_cmim w=81.6u l=81.6u
xr1 y4 vcm avss rppd w=0.5u l=288u b=0
xrl zp4 vcm avss rppd w=0.5u l=346u b=0
.ic v(y1)={0.5*vdd+0.002}
.control
tran 10n 40u
meas tran vpp1 pp v(y1) from=25u to=30u
meas tran ipp pp i(vi3) from=25u to=30u
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(y1) i(vi3) v(zp4)
.endc
.end
