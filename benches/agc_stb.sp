* agc_stb: the amplitude loop's gain on transistors at code {code}, by series injection.
* The whole oscillator of the osc bench runs from the OSC_EN edge at 10 us. The route from the
* AGC's integrator output vint to its steering gate vg (Rwvg in vsine_agc) is opened (alter)
* and closed by Binj: seven tones of 1 mV each at the odd multiples of 25 kHz from 25 to 325
* kHz. Odd multiples keep the second-order products (twice a tone, the sum or difference of
* two) off the tones, and the spread phases keep the sum's peak at 2.7 mV (5 mV with the
* phases at zero). 1 mV, not more: at tt code 15 the loop is not linear enough, and 2 mV a
* tone read the margin 0.8 degrees higher. The injection ramps in from 30 to 40 us, and the
* start-up and the onset have settled by the Fourier window, 70 to 110 us (one period of 25
* kHz, whole periods of every tone): at fast code 0, later windows of a run to 150 us read
* the same margin.
* T = -Vint/Vg at each tone (meas/agc_post.py). Tones and window are those of the post command.
.include cells/vsine.sp

* 1 Tohm from every node to ground: with BIAS_EN low, or in standby, many nodes of the AGC and
* the ready circuit carry no current, and the operating point did not converge without it
.option rshunt=1e12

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
Binj xip.xagc.vg xip.xagc.vint V = 1e-3*(uramp(time-30e-6)-uramp(time-40e-6))/10e-6*(
+ sin(2*pi*25e3*time+0/180*pi) + sin(2*pi*75e3*time+90/180*pi) + sin(2*pi*125e3*time+275/180*pi)
+ + sin(2*pi*175e3*time+350/180*pi) + sin(2*pi*225e3*time+310/180*pi)
+ + sin(2*pi*275e3*time+115/180*pi) + sin(2*pi*325e3*time+55/180*pi))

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
