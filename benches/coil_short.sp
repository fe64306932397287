* coil_short: the whole oscillator at code {code}, the coil shorted for 20 us while running
* OSC_EN rises at 10 us; a bench switch (0.1 ohm) shorts the coil node to ground from 50 to
* 70 us. ven marks the end of the short, so t90_us is the recovery time (meas/osc_post.py).
.include cells/vsine.sp

* 1 Tohm from every node to ground: with BIAS_EN low, or in standby, many nodes of the AGC and
* the ready circuit carry no current, and the operating point did not converge without it
.option rshunt=1e12

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the 10 uA PTAT bench reference, sunk by the IP
Biref avdd iref i=10u*(temper+273.15)/300.15
Rirefp avdd iref 10Meg
Cirefp avdd iref 1p
* controls at DVDD levels through 1 kohm: BIAS_EN high, OSC_EN with a 2 ns edge; the code static
Vb0 c0s 0 {dvdd*(code-2*floor(code/2))}
Vb1 c1s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vb2 c2s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vb3 c3s 0 {dvdd*floor(code/8)}
Vbe bes 0 {dvdd}
Voe oes 0 pwl(0 0 10u 0 10.002u {dvdd})
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rbe bes be 1k
Roe oes oe 1k

xip avdd 0 dvdd iref c0 c1 c2 c3 be oe coil vsine

* coil network
Cpin coil 0 5p
Cdc coil lc 100n
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p

* the short
.model swshort sw vt=0.5 vh=0.1 ron=0.1 roff=1e13
Vsh sh 0 pwl(0 0 50u 0 50.002u 1 70u 1 70.002u 0)
Ssh lc 0 sh 0 swshort

* event marker: the end of the short
Vmark mark 0 pwl(0 0 70u 0 70.002u 1)

.control
set wr_singlescale
set wr_vecnames
save v(coil) v(lc) i(vavdd) i(vdvdd) i(v.xip.vi3) v(xip.ib4) v(mark) v(xip.xagc.vint)
tran 10n 160u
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
