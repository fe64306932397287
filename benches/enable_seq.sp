* enable_seq: first power-up with OSC_EN already high. C_DC starts empty (0 V), OSC_EN is high
* from the start and BIAS_EN rises at 0.2 us: the IP must charge C_DC to VCM, hold the core and
* preset the AGC until COIL has settled, and then start as from standby. The run ends 200 us
* after BIAS_EN. meas/osc_post.py reads osc.dat as for the osc bench, with BIAS_EN as the
* enable edge: t90_us is counted from BIAS_EN.
.include cells/vsine.sp

* 1 Tohm from every node to ground: with BIAS_EN low, or in standby, many nodes of the AGC and
* the ready circuit carry no current, and the operating point did not converge without it
.option rshunt=1e12

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the 10 uA PTAT bench reference, sunk by the IP; 10 pF at the pin (pad and trace) because with
* 1 pF the run stopped with a time step too small at node iref (tt, code 15)
Biref avdd iref i=10u*(temper+273.15)/300.15
Rirefp avdd iref 10Meg
Cirefp avdd iref 10p
* controls at DVDD levels through 1 kohm, 2 ns edges; OSC_EN high throughout, BIAS_EN rising
* at 0.2 us; the code bits are static
Vb0 c0s 0 {dvdd*(code-2*floor(code/2))}
Vb1 c1s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vb2 c2s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vb3 c3s 0 {dvdd*floor(code/8)}
Vbe bes 0 pwl(0 0 0.2u 0 0.202u {dvdd})
Voe oes 0 {dvdd}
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
.ic v(coil)=0 v(lc)=0
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p

.control
set wr_singlescale
set wr_vecnames
save v(coil) v(lc) v(xip.xagc.vint) v(xip.xagc.run) v(xip.oei) v(xip.xagc.dnf) v(xip.xagc.dpf) v(xip.xagc.cmp) v(xip.xrdy.tm) v(xip.xrdy.tf) v(xip.vcm) i(vavdd) i(vdvdd) i(v.xip.vi3) v(xip.ib4) v(be)
tran 10n 150u
let i3 = i(v.xip.vi3)
let vcoil = v(lc)
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
let vib4 = v(xip.ib4)
let ven = v(be)
wrdata osc.dat i3 vcoil iavdd idvdd ven vib4
wrdata dbg.dat v(xip.xagc.vint) v(xip.xagc.run) v(xip.oei) v(xip.xagc.dnf) v(xip.xagc.dpf) v(xip.xagc.cmp) v(xip.xrdy.tm) v(xip.xrdy.tf) v(coil) v(xip.vcm)
.endc
.end
