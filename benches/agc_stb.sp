* agc_stb: the amplitude loop's gain on transistors at code {code}, by series injection.
* The whole oscillator of the osc bench runs from the OSC_EN edge at 10 us. The route from the
* AGC's integrator output vint to its steering gate vg (Rwvg in vsine_agc) is opened (alter)
* and closed by Binj, 0 V until 60 us and then five tones of 3 mV each, 25, 50, 100, 200 and
* 400 kHz: 1, 2, 4, 8 and 16 whole periods in the Fourier window 70 to 110 us.
* T = -Vint/Vg at each tone (meas/agc_post.py); the crossover lies between two tones and
* the phase margin is read there. Tones and window are those of the post command.
.include cells/vsine.sp

* 1 Tohm from every node to ground: with BIAS_EN low, or in standby, many nodes of the AGC and
* the ready circuit carry no current, and the operating point did not converge without it
.option rshunt=1e12

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the bench reference for IREF: 10 uA PTAT sunk by the IP, from a source of 10 Mohm, with 5 pF
* of pad, ESD and trace at the pin
Biref avdd iref i=10u*(temper+273.15)/300.15
Rirefp avdd iref 10Meg
Cirefp iref 0 5p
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

* the run latch's standby state (cleared): a guide for the operating point's Newton steps
.nodeset v(xip.xagc.run)=0 v(xip.xagc.runb)={vdd}
xip avdd 0 dvdd iref c0 c1 c2 c3 be oe coil vsine

* coil network
Cpin coil 0 5p
Cdc coil lc 100n
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p

* the injection, in series between vint and the steering gate
Binj xip.xagc.vg xip.xagc.vint V = u(time-60e-6)*3e-3*(sin(2*pi*25e3*(time-60e-6))
+ + sin(2*pi*50e3*(time-60e-6)) + sin(2*pi*100e3*(time-60e-6)) + sin(2*pi*200e3*(time-60e-6))
+ + sin(2*pi*400e3*(time-60e-6)))

.control
set wr_singlescale
set wr_vecnames
alter r.xip.xagc.rwvg resistance=1e15
save v(xip.xagc.vint) v(xip.xagc.vg) v(lc)
tran 10n 110u
let vint = v(xip.xagc.vint)
let vg = v(xip.xagc.vg)
wrdata agc.dat vint vg
.endc
.end
