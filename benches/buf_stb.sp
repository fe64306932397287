* buf_stb: loop gain of vsine_buf with the coil network, coil open and coil shorted; quiescent
* current, high-impedance state, drive at VCM +-0.3 V and input pole
*
* Loop break: inside vsine_buf the feedback route Rwfb runs from the output-stage node o to the
* inverting gate fb. The deck opens that route (alter) and closes it again for DC through
* Lbrk = 1 GH; Cinj = 1 F injects the AC source at fb. T = -v(o)/v(fb), large, positive and real
* at low frequency; phase margin = 180 + phase(T) at |T| = 1, phase unwrapped from 10 Hz.

* ---- loop instances: c = coil network, o = coil open (pin only), s = coil shorted
vdd avdd 0 {vdd}
ven ens 0 {vdd}
renl ens en 1k
vcm vcm 0 {vdd*0.5}

rinc vcm inc 180k
Bibc 0 ibc I=10u*(temper+273.15)/300.15
xc inc outc en ibc avdd 0 vsine_buf
Lbrkc xc.o xc.fb 1G
Cinjc xc.fb injc 1
vinjc injc 0 DC 0 AC 1
cpinc outc 0 5p
cdcc outc c1c 100n
lcoilc c1c c2c 22u
rcoilc c2c 0 18.43
cparc c1c 0 5p

rino vcm ino 180k
Bibo 0 ibo I=10u*(temper+273.15)/300.15
xo ino outo en ibo avdd 0 vsine_buf
Lbrko xo.o xo.fb 1G
Cinjo xo.fb injo 1
vinjo injo 0 DC 0 AC 1
cpino outo 0 5p

rins vcm ins 180k
Bibs 0 ibs I=10u*(temper+273.15)/300.15
xs ins outs en ibs avdd 0 vsine_buf
Lbrks xs.o xs.fb 1G
Cinjs xs.fb injs 1
vinjs injs 0 DC 0 AC 1
cpins outs 0 5p
cdcs outs 0 100n

* ---- closed loop with the coil network: enable edge, quiescent current, input pole
vddq avddq 0 {vdd}
venq enqs 0 DC {vdd} PULSE(0 {vdd} 1u 2n 2n 1 2)
renq enqs enq 1k
vsq vsq 0 DC {vdd*0.5} AC 1
rinq vsq inq 180k
Bibq 0 ibq I=10u*(temper+273.15)/300.15
xq inq outq enq ibq avddq 0 vsine_buf
cpinq outq 0 5p
cdcq outq c1q 100n
lcoilq c1q c2q 22u
rcoilq c2q 0 18.43
cparq c1q 0 5p
.ic v(outq)={vdd*0.5} v(c1q)=0

* ---- disabled: out forced to VCM + vdlt, vdlt swept over +-0.3 V
vddf avddf 0 {vdd}
venf enfs 0 0
renf enfs enf 1k
rinf vcm inf 180k
Bibf 0 ibf I=10u*(temper+273.15)/300.15
xf inf outf enf ibf avddf 0 vsine_buf
vfrc vcmf 0 {vdd*0.5}
vdlt vcmf outf 0

* ---- drive: 2.5 mA sourced at VCM_max + 0.3 V, sunk at VCM_min - 0.3 V
rinh vinh inh 180k
vinh vinh 0 {vdd*0.55+0.3}
Bibh 0 ibh I=10u*(temper+273.15)/300.15
xh inh outh en ibh avdd 0 vsine_buf
ildh outh 0 2.5m
rinl vinl inl 180k
vinl vinl 0 {vdd*0.45-0.3}
Bibl 0 ibl I=10u*(temper+273.15)/300.15
xl inl outl en ibl avdd 0 vsine_buf
ildl 0 outl 2.5m

.control
set wr_singlescale
set wr_vecnames
* ngspice's own gmin (1e-12 S): with the configuration's 1e-11 the operating point at tt
* finds a singular matrix at XMON's internal source node (design notes, item 69)
option gmin=1e-12

* quiescent current after the enable edge
tran 5n 20u
meas tran iq_a avg i(vddq) from=15u to=20u
let iq_ma = -iq_a*1e3
print iq_ma
meas tran vout_q avg v(outq) from=15u to=20u
meas tran vin_q avg v(inq) from=15u to=20u
let offs_mv = (vout_q - vin_q)*1e3
print offs_mv

* drive error at the output-stage node (o), the 10 ohm drop at out excluded
op
let drv_src_mv = abs(v(xh.o) - v(inh))*1e3
let drv_snk_mv = abs(v(xl.o) - v(inl))*1e3
print drv_src_mv drv_snk_mv

* disabled: current into out over VCM +-0.3 V, and the supply current
dc vdlt -0.3 0.3 0.05
let ioff = abs(i(vdlt))
let ioffs = abs(i(vddf))
meas dc ioff_a max ioff
meas dc ioffs_a max ioffs
let ioff_ua = ioff_a*1e6
let ioff_supply_ua = ioffs_a*1e6
print ioff_ua ioff_supply_ua

* loop gains
alter r.xc.rwfb resistance=1e15
alter r.xo.rwfb resistance=1e15
alter r.xs.rwfb resistance=1e15
ac dec 50 10 10g

let tc = -v(xc.o)/v(xc.fb)
let to = -v(xo.o)/v(xo.fb)
let ts = -v(xs.o)/v(xs.fb)

let lg_re = real(tc)
let lg_im = imag(tc)
wrdata lg_coil.dat lg_re lg_im
let lg_re = real(to)
let lg_im = imag(to)
wrdata lg_open.dat lg_re lg_im
let lg_re = real(ts)
let lg_im = imag(ts)
wrdata lg_short.dat lg_re lg_im

let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
let to_db = db(to)
let to_ph = 180/pi*cph(to)
let ts_db = db(ts)
let ts_ph = 180/pi*cph(ts)
meas ac ugfc when tc_db=0 fall=1
meas ac phc find tc_ph at=ugfc
meas ac ugfo when to_db=0 fall=1
meas ac pho find to_ph at=ugfo
meas ac ugfs when ts_db=0 fall=1
meas ac phs find ts_ph at=ugfs
meas ac t0c_db find tc_db at=10
let pm_ngspice_deg = 180 + phc
let ugf_ngspice_mhz = ugfc/1e6
let pm_open_ngspice_deg = 180 + pho
let ugf_open_ngspice_mhz = ugfo/1e6
let pm_short_ngspice_deg = 180 + phs
let ugf_short_ngspice_mhz = ugfs/1e6
print pm_ngspice_deg ugf_ngspice_mhz pm_open_ngspice_deg ugf_open_ngspice_mhz
print pm_short_ngspice_deg ugf_short_ngspice_mhz

* input pole: 180 kohm source into the closed-loop buffer
let hin_db = db(v(inq)/v(vsq))
meas ac fin when hin_db=-3 fall=1
let in_pole_mhz = fin/1e6
let cin_ff = 1e15/(2*pi*180e3*fin)
print in_pole_mhz cin_ff
.endc
.end
