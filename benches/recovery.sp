* recovery: the whole oscillator from large states, case {case}
* 1  code 15, C1 held 0.5 V above VCM in standby and let go at the OSC_EN edge (10 us)
* 2  code 15, running; the AGC's integrator forced to its maximum-IB4 end (vint and its
*    capacitor 150 mV under vb) from 60 to 61 us
* 3  code 0 running, the code steps to 15 at 60 us
* 4  code 15 running, the code steps to 0 at 60 us
* ven marks the event (the OSC_EN edge, the integrator's release or the code step), so the
* osc figures count t90_us and i3_kick_ratio from it (meas/osc_post.py).
.include cells/vsine.sp

* 1 Tohm from every node to ground: with BIAS_EN low, or in standby, many nodes of the AGC and
* the ready circuit carry no current, and the operating point did not converge without it
.option rshunt=1e12

.param tev = {case == 1 ? 10e-6 : (case == 2 ? 61e-6 : 60e-6)}
.param vbefore = {case == 3 ? 0 : dvdd}
.param vafter = {case == 4 ? 0 : dvdd}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the 10 uA PTAT bench reference, sunk by the IP
Biref avdd iref i=10u*(temper+273.15)/300.15
Rirefp avdd iref 10Meg
Cirefp avdd iref 1p
* controls at DVDD levels through 1 kohm, 2 ns edges: BIAS_EN high, OSC_EN rising at 10 us,
* every code bit stepping together at 60 us (code 0 and 15 only)
Vcode cs 0 pwl(0 {vbefore} 60u {vbefore} 60.002u {vafter})
Vbe bes 0 {dvdd}
Voe oes 0 pwl(0 0 10u 0 10.002u {dvdd})
Rc0 cs c0 1k
Rc1 cs c1 1k
Rc2 cs c2 1k
Rc3 cs c3 1k
Rbe bes be 1k
Roe oes oe 1k

xip avdd 0 dvdd iref c0 c1 c2 c3 be oe coil vsine

* coil network
Cpin coil 0 5p
Cdc coil lc 100n
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p

* bench forcing (outside the IP's function): 1 kohm switches
.model swforce sw vt=0.5 vh=0.1 ron=1k roff=1e13
Vf1 f1 0 pwl(0 {case == 1 ? 1 : 0} 10u {case == 1 ? 1 : 0} 10.002u 0)
Bc1 c1force 0 V = v(xip.vcm) + 0.5
S1 xip.y1 c1force f1 0 swforce
Vf2 f2 0 pwl(0 0 60u 0 60.002u {case == 2 ? 1 : 0} 61u {case == 2 ? 1 : 0} 61.002u 0)
Bint intforce 0 V = v(xip.xagc.vb) - 0.15
S2 xip.xagc.vint intforce f2 0 swforce
S3 xip.xagc.nci intforce f2 0 swforce

* event marker
Vmark mark 0 pwl(0 0 {tev} 0 {tev + 2e-9} 1)

.control
set wr_singlescale
set wr_vecnames
save v(coil) v(lc) i(vavdd) i(vdvdd) i(v.xip.vi3) v(xip.ib4) v(mark) v(xip.xagc.vint)
tran 10n 220u
let i3 = i(v.xip.vi3)
let vcoil = v(lc)
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
let vib4 = v(xip.ib4)
let ven = v(mark)
wrdata osc.dat i3 vcoil iavdd idvdd ven vib4
wrdata dbg.dat v(xip.xagc.vint)
.endc
.end
