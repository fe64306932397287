* sequence: the whole oscillator through its large events, one after another, from code {start}.
* Each event starts from the steady state that the one before leaves; every segment is long enough
* for its recovery and for the 40 cycles that meas/sequence_post.py needs after it.
*   start 0:  power  BIAS_EN rises at 0.2 us with OSC_EN high and C_DC empty (0 V)
*             short  the coil shorted (0.1 ohm) from 100 to 120 us; the event is its end
*             step_up  the code steps 0 -> 15 at 190 us; the run ends at 285 us
*   start 15: power  as above
*             short  from 100 to 120 us
*             intg   the AGC's integrator forced to its maximum-IB4 end (vint and its capacitor
*                    150 mV under vb) from 165 to 166 us; the event is its end
*             release  OSC_EN low at 220 us with C1 held 0.5 V above VCM; OSC_EN and C1 let go
*                    at 225 us
*             step_down  the code steps 15 -> 0 at 300 us; the run ends at 365 us
* The column mark carries each event's number from its edge on (1 power, 2 short, 3 step_up,
* 4 intg, 5 release, 6 step_down) and busy is high while a bench switch acts (the short, the
* forcing, the standby), so the post script ends each segment where the next disturbance starts.
.include cells/vsine.sp

* 1 Tohm from every node to ground: with BIAS_EN low, or in standby, many nodes of the AGC and
* the ready circuit carry no current, and the operating point did not converge without it
.option rshunt=1e12

.param up = {start == 0 ? 1 : 0}
.param tend = {start == 0 ? 285e-6 : 365e-6}
.csparam tend = {tend}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the 10 uA PTAT bench reference, sunk by the IP; 10 pF at the pin (pad and trace) because with
* 1 pF the power-up stopped with a time step too small at node iref (tt, code 15)
Biref avdd iref i=10u*(temper+273.15)/300.15
Rirefp avdd iref 10Meg
Cirefp avdd iref 10p
* controls at DVDD levels through 1 kohm, 2 ns edges: BIAS_EN rising at 0.2 us; OSC_EN high but
* for 220..225 us at start 15; every code bit stepping together (190 us up, 300 us down)
Vcode cs 0 pwl(0 {up ? 0 : dvdd} 190u {up ? 0 : dvdd} 190.002u {dvdd} 300u {dvdd}
+ 300.002u {up ? dvdd : 0})
Vbe bes 0 pwl(0 0 0.2u 0 0.202u {dvdd})
Voe oes 0 pwl(0 {dvdd} 220u {dvdd} 220.002u {up ? dvdd : 0} 225u {up ? dvdd : 0}
+ 225.002u {dvdd})
Rc0 cs c0 1k
Rc1 cs c1 1k
Rc2 cs c2 1k
Rc3 cs c3 1k
Rbe bes be 1k
Roe oes oe 1k

xip avdd 0 dvdd iref c0 c1 c2 c3 be oe coil vsine

* coil network (the datasheet's), C_DC empty at the start
Cpin coil 0 5p
Cdc coil lc 100n
.ic v(coil)=0 v(lc)=0
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p

* bench switches (outside the IP's function)
.model swshort sw vt=0.5 vh=0.1 ron=0.1 roff=1e13
.model swforce sw vt=0.5 vh=0.1 ron=1k roff=1e13
Vsh sh 0 pwl(0 0 100u 0 100.002u 1 120u 1 120.002u 0)
Ssh lc 0 sh 0 swshort
Vf1 f1 0 pwl(0 0 220u 0 220.002u {1-up} 225u {1-up} 225.002u 0)
Bc1 c1force 0 V = v(xip.vcm) + 0.5
S1 xip.y1 c1force f1 0 swforce
Vf2 f2 0 pwl(0 0 165u 0 165.002u {1-up} 166u {1-up} 166.002u 0)
Bint intforce 0 V = v(xip.xagc.vb) - 0.15
S2 xip.xagc.vint intforce f2 0 swforce
S3 xip.xagc.nci intforce f2 0 swforce

* event marker
Vmark mark 0 pwl(0 0 0.2u 0 0.202u 1 120u 1 120.002u 2
+ 166u 2 166.002u {up ? 2 : 4} 190u {up ? 2 : 4} 190.002u {up ? 3 : 4}
+ 225u {up ? 3 : 4} 225.002u {up ? 3 : 5} 300u {up ? 3 : 5} 300.002u {up ? 3 : 6})

.control
set wr_singlescale
set wr_vecnames
save v(coil) v(lc) i(vavdd) i(vdvdd) i(v.xip.vi3) v(xip.ib4) v(mark) v(sh) v(f1) v(f2)
tran 10n $&tend
let i3 = i(v.xip.vi3)
let vcoil = v(lc)
let iavdd = -i(vavdd)
let idvdd = -i(vdvdd)
let vib4 = v(xip.ib4)
let mark = v(mark)
let busy = v(sh)+v(f1)+v(f2)
wrdata seq.dat i3 vcoil iavdd idvdd mark busy vib4
.endc
.end
