* sequence: the whole oscillator through its large events, run {run}. Each event starts from
* the steady state that the one before leaves; every segment is long enough for its recovery and
* for the 32 cycles that meas/sequence_post.py measures at its end. Four runs of at most
* 270 us, so that they run side by side.
*   run 1, code 0:  power  BIAS_EN rises at 0.2 us with OSC_EN high and C_DC empty (0 V)
*                   short  the coil shorted (0.1 ohm) from 140 to 160 us; the event is its end;
*                          the run ends at 270 us. Both segments leave room for the slow
*                          creep back from an undershoot at slow code 0 (some 40 us)
*   run 2, code 15: power  as run 1
*                   intg   the AGC's integrator forced to its maximum-IB4 end (vint and its
*                          capacitor 150 mV under vb) from 100 to 101 us; the event is its end;
*                          the run ends at 170 us
*   run 3, code 15: release  standby from the operating point with C1 held 0.5 V above VCM;
*                          OSC_EN and C1 let go at 5 us
*                   step_down  the code steps 15 -> 0 at 90 us; the run ends at 195 us
*   run 4, code 0:  a release from standby at 5 us (no event), then
*                   step_up  the code steps 0 -> 15 at 70 us; the run ends at 185 us, so that a
*                          recovery up to the row's 100 us leaves its 32 cycles
* The column mark carries each event's number from its edge on (1 power, 2 short, 3 step_up,
* 4 intg, 5 release, 6 step_down) and busy is high while a bench switch acts (the short, the
* forcing), so the post script ends each segment where the next disturbance starts.
.include cells/vsine.sp

* 1 Tohm from every node to ground: with BIAS_EN low, or in standby, many nodes of the AGC and
* the ready circuit carry no current, and the operating point did not converge without it
.option rshunt=1e12

.param r1 = {run == 1 ? 1 : 0}
.param r2 = {run == 2 ? 1 : 0}
.param r3 = {run == 3 ? 1 : 0}
.param r4 = {run == 4 ? 1 : 0}
.param tend = {270e-6*r1 + 170e-6*r2 + 195e-6*r3 + 185e-6*r4}
.csparam tend = {tend}
.csparam run = {run}


vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the bench reference for IREF: 10 uA PTAT into the pin, from a source of 10 Mohm, with 5 pF
* of pad, ESD and trace at the pin. The source is lowered by the 10 Mohm's current, so the pin
* takes exactly 10 uA x T/300.15 K.
Biref avdd iref i=10u*(temper+273.15)/300.15-(v(avdd)-v(iref))/10Meg
Rirefp avdd iref 10Meg
Cirefp iref 0 5p
* controls at DVDD levels through 1 kohm, 2 ns edges. Runs 1 and 2: BIAS_EN rising at 0.2 us,
* OSC_EN high. Runs 3 and 4: BIAS_EN high, OSC_EN rising at 5 us. The code bits step together
* (run 3 down at 90 us, run 4 up at 70 us)
.param cbefore = {(r2 + r3)*dvdd}
.param cafter = {(r2 + r4)*dvdd}
.param tcode = {r3 ? 90e-6 : 70e-6}
Vcode cs 0 pwl(0 {cbefore} {tcode} {cbefore} {tcode + 2e-9} {cafter})
Vbe bes 0 pwl(0 {(r3 + r4)*dvdd} 0.2u {(r3 + r4)*dvdd} 0.202u {dvdd})
Voe oes 0 pwl(0 {(r1 + r2)*dvdd} 5u {(r1 + r2)*dvdd} 5.002u {dvdd})
Rc0 cs c0 1k
Rc1 cs c1 1k
Rc2 cs c2 1k
Rc3 cs c3 1k
Rbe bes be 1k
Roe oes oe 1k

* the run latch's standby state (cleared): a guide for the operating point's Newton steps
.nodeset v(xip.xagc.run)=0 v(xip.xagc.runb)={vdd}
xip avdd 0 dvdd iref c0 c1 c2 c3 be oe coil vsine

* coil network (the datasheet's)
Cpin coil 0 5p
Cdc coil lc 100n
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p

* bench switches (outside the IP's function)
.model swshort sw vt=0.5 vh=0.1 ron=0.1 roff=1e13
.model swforce sw vt=0.5 vh=0.1 ron=1k roff=1e13
* runs 1 and 2: C_DC held empty (0 V) through the operating point until BIAS_EN rises; runs 3
* and 4 start from the standby operating point, C_DC charged as the buffer sets it
.model swempty sw vt=0.5 vh=0.1 ron=0.1 roff=1e13
Vem em 0 pwl(0 {r1 + r2} 0.2u {r1 + r2} 0.202u 0)
Sem coil lc em 0 swempty
Vsh sh 0 pwl(0 0 140u 0 140.002u {r1} 160u {r1} 160.002u 0)
Ssh lc 0 sh 0 swshort
Vf1 f1 0 pwl(0 {r3} 5u {r3} 5.002u 0)
Bc1 c1force 0 V = v(xip.vcm) + 0.5
S1 xip.y1 c1force f1 0 swforce
* runs 3 and 4: the ready latch held set through the operating point and let go at 0.1 us, as
* the earlier power-up left it; with COIL held off VCM in run 3's standby COIL is not settled,
* the latch has two operating points, and a nodeset did not hold at slow
Vfr fr 0 pwl(0 {r3 + r4} 0.1u {r3 + r4} 0.102u 0)
Srdy xip.rdy avdd fr 0 swforce
Vf2 f2 0 pwl(0 0 100u 0 100.002u {r2} 101u {r2} 101.002u 0)
Bint intforce 0 V = v(xip.xagc.vb) - 0.15
S2 xip.xagc.vint intforce f2 0 swforce
S3 xip.xagc.nci intforce f2 0 swforce

* event marker
Vmark mark 0 pwl(0 0 0.2u 0 0.202u {r1 + r2} 5u {r1 + r2} 5.002u {r1 + r2 + 5*r3}
+ 70u {r1 + r2 + 5*r3} 70.002u {r1 + r2 + 5*r3 + 3*r4}
+ 90u {r1 + r2 + 5*r3 + 3*r4} 90.002u {r1 + r2 + 6*r3 + 3*r4}
+ 101u {r1 + r2 + 6*r3 + 3*r4} 101.002u {r1 + 4*r2 + 6*r3 + 3*r4}
+ 160u {r1 + 4*r2 + 6*r3 + 3*r4} 160.002u {2*r1 + 4*r2 + 6*r3 + 3*r4})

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
