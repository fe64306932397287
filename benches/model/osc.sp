* model osc: the whole oscillator at code {code}, shortened to what its frequency needs. As the
* osc bench (standby from the operating point, OSC_EN rising at 1 us), with a bench kick of
* 0.2 uA for 0.2 us into y1 at the release, so that the oscillation starts near its running
* swing; meas/model_bench.py puts the corner's header, the netlist (the core extracted) and
* cells/vsine.sp before this text, and takes the frequency from the i3 cycles of the last 8 us.
.option rshunt=1e12
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the bench reference for IREF: 10 uA PTAT into the pin, from a source of 10 Mohm, with 5 pF
* of pad, ESD and trace at the pin. The source is lowered by the 10 Mohm's current, so the pin
* takes exactly 10 uA x T/300.15 K.
Biref avdd iref i=10u*(temper+273.15)/300.15-(v(avdd)-v(iref))/10Meg
Rirefp avdd iref 10Meg
Cirefp iref 0 5p
Vb0 c0s 0 {dvdd*(code-2*floor(code/2))}
Vb1 c1s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vb2 c2s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vb3 c3s 0 {dvdd*floor(code/8)}
Vbe bes 0 {dvdd}
Voe oes 0 pwl(0 0 1u 0 1.002u {dvdd})
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rbe bes be 1k
Roe oes oe 1k
* the run latch's standby state (cleared): a guide for the operating point's Newton steps
.nodeset v(xip.xagc.run)=0 v(xip.xagc.runb)={vdd}
xip avdd 0 dvdd iref c0 c1 c2 c3 be oe coil vsine
Cpin coil 0 5p
Cdc coil lc 100n
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p
* the kick (a bench source)
Ikick 0 xip.y1 pwl(0 0 1u 0 1.002u 0.2u 1.2u 0.2u 1.202u 0)
.control
set wr_singlescale
set wr_vecnames
save i(v.xip.vi3) v(lc)
tran 10n 20u
let i3 = i(v.xip.vi3)
let vcoil = v(lc)
wrdata fosc.dat i3 vcoil
.endc
.end
