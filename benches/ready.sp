* ready: the ready circuit after a power-up in standby, at code {code}. BIAS_EN rises at 0.2 us
* with OSC_EN low and C_DC empty (0 V); the run ends at 70 us. Prints t_rdy_us (BIAS_EN's edge to
* rdy) and coil_off_mv (COIL's standby offset from VCM at the end); a run in which rdy does not
* set prints neither, so that its row fails as not measured. Over mismatch COIL's standby
* offset (the core's offset through R_L) spreads some 250 mV at code 15: the ready test must set
* rdy wherever that offset puts COIL.
.include cells/vsine.sp

* 1 Tohm from every node to ground: with BIAS_EN low many nodes carry no current, and the
* operating point did not converge without it
.option rshunt=1e12
.csparam vhalf = {vdd/2}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the bench reference for IREF: 10 uA PTAT into the pin, from a source of 10 Mohm, with 5 pF
* of pad, ESD and trace at the pin. The source is lowered by the 10 Mohm's current, so the pin
* takes exactly 10 uA x T/300.15 K.
Biref avdd iref i=10u*(temper+273.15)/300.15-(v(avdd)-v(iref))/10Meg
Rirefp avdd iref 10Meg
Cirefp iref 0 5p
* controls at DVDD levels through 1 kohm: the code static, OSC_EN low, BIAS_EN rising at 0.2 us
Vb0 c0s 0 {dvdd*(code-2*floor(code/2))}
Vb1 c1s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vb2 c2s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vb3 c3s 0 {dvdd*floor(code/8)}
Vbe bes 0 pwl(0 0 0.2u 0 0.202u {dvdd})
Voe oes 0 0
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rbe bes be 1k
Roe oes oe 1k

* the run latch's standby state (cleared): a guide for the operating point's Newton steps
.nodeset v(xip.xagc.run)=0 v(xip.xagc.runb)={vdd}
xip avdd 0 dvdd iref c0 c1 c2 c3 be oe coil vsine

* coil network (the datasheet's); C_DC held empty through the operating point until BIAS_EN rises
Cpin coil 0 5p
Cdc coil lc 100n
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p
.model swempty sw vt=0.5 vh=0.1 ron=0.1 roff=1e13
Vem em 0 pwl(0 1 0.2u 1 0.202u 0)
Sem coil lc em 0 swempty

.control
save v(xip.rdy) v(coil) v(xip.vcm)
* a step of at most 50 ns: with 0.1 and 0.2 us two mismatch samples (tt, samples 3 and 7)
* stopped with a time step too small as the ready latch set (design notes, item 58)
tran 50n 70u
let trdy = -1
meas tran trdy when v(xip.rdy)=vhalf rise=1
* both figures only from a run that set rdy, so that a run that stopped early prints neither
if trdy > 0
 let off = (v(coil)[length(v(coil))-1] - v(xip.vcm)[length(v(coil))-1])*1e3
 echo "coil_off_mv = $&off"
 let tr = (trdy - 0.2e-6)*1e6
 echo "t_rdy_us = $&tr"
end
.endc
.end
