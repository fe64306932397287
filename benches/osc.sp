* osc: the whole oscillator at code {code}. Standby (BIAS_EN high, OSC_EN low) from the operating
* point (C_DC charged to VCM by the buffer, the standby state) until 5 us, then OSC_EN rises;
* the run ends 105 us later at code 0 (at the lowest frequency, 0.79 MHz at slow, 40 us of
* start-up, 25 us for the amplitude to settle within 1% and 32 cycles of window) and 80 us later
* at code 15 (t90 34 us at slow, the amplitude within 0.2% 55 us after the release at tt, and
* 32 cycles of at least 2.8 MHz). The coil network and the PTAT reference
* are those of the datasheet's application: COIL pin 5 pF, C_DC 100 nF, 22 uH with 18.43 ohm,
* 5 pF across the coil.
* meas/osc_post.py reads osc.dat and prints f_mhz, thd_pct, coil_mv, t90_us, idd_ma, osc_ok.
.include cells/vsine.sp

* 1 Tohm from every node to ground: with BIAS_EN low, or in standby, many nodes of the AGC and
* the ready circuit carry no current, and the operating point did not converge without it
.option rshunt=1e12

.param trun = {code == 15 ? 85e-6 : 110e-6}
.csparam trun = {trun}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the bench reference for IREF: 10 uA PTAT into the pin, from a source of 10 Mohm, with 5 pF
* of pad, ESD and trace at the pin. The source is lowered by the 10 Mohm's current, so the pin
* takes exactly 10 uA x T/300.15 K.
Biref avdd iref i=10u*(temper+273.15)/300.15-(v(avdd)-v(iref))/10Meg
Rirefp avdd iref 10Meg
Cirefp iref 0 5p
* controls at DVDD levels through 1 kohm: BIAS_EN high, OSC_EN with a 2 ns edge; the code static
Vb0 c0s 0 {dvdd*(code-2*floor(code/2))}
Vb1 c1s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vb2 c2s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vb3 c3s 0 {dvdd*floor(code/8)}
Vbe bes 0 {dvdd}
Voe oes 0 pwl(0 0 5u 0 5.002u {dvdd})
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rbe bes be 1k
Roe oes oe 1k

* the run latch's standby state (cleared): a guide for the operating point's Newton steps
.nodeset v(xip.xagc.run)=0 v(xip.xagc.runb)={vdd}
xip avdd 0 dvdd iref c0 c1 c2 c3 be oe coil vsine

* coil network
Cpin coil 0 5p
Cdc coil lc 100n
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p

.control
set wr_singlescale
set wr_vecnames
* ngspice's own gmin (1e-12 S) in this bench: on it every corner and mismatch sample runs
* through the start-up's excursion (design notes, item 73)
option gmin=1e-12
save v(coil) v(lc) v(xip.xagc.vint) v(xip.xagc.run) v(xip.oei) v(xip.xagc.dnf) v(xip.xagc.dpf) v(xip.xrdy.tm) v(xip.xrdy.tf) v(xip.vcm) i(vavdd) i(vdvdd) i(v.xip.vi3) v(xip.ib4) v(oe)
tran 10n $&trun
let i3 = i(v.xip.vi3)
let vcoil = v(lc)
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
let vib4 = v(xip.ib4)
let ven = v(oe)
wrdata osc.dat i3 vcoil iavdd idvdd ven vib4
wrdata dbg.dat v(xip.xagc.vint) v(xip.xagc.run) v(xip.oei) v(xip.xagc.dnf) v(xip.xagc.dpf) v(xip.xrdy.tm) v(xip.xrdy.tf) v(coil) v(xip.vcm)
.endc
.end
