* headroom: the core's saturation margins at the operating point, running (BIAS_EN and OSC_EN
* high), at param code, with the supply and temperature of the corner (the slow corner is
* 3.0 V, -40 C, ss: the budget's case). For every IB source, translinear output device,
* Z-mirror copy and cascode of the four CCCIIs, margin = |VDS| - |VDSsat| (PSP's vdss).
* Prints margin_min_v (the smallest) and margin_ib_v (the smallest of the IB sources XMB1 and
* XMB4, whose V_SD the budget names), and vcm_v.
.include cells/vsine_core.sp
.include cells/vsine.sp

* 1 Tohm from every node to ground, as in the other benches of the whole oscillator: the AGC's
* bias split and the ready circuit's comparators stop the operating point without it
.option rshunt=1e12

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* the 10 uA PTAT bench reference, sunk by the IP
Biref avdd iref i=10u*(temper+273.15)/300.15
Rirefp avdd iref 10Meg
Cirefp avdd iref 1p
* controls at DVDD levels through 1 kohm: BIAS_EN and OSC_EN high (running), the code static
Vb0 c0s 0 {dvdd*(code-2*floor(code/2))}
Vb1 c1s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
Vb2 c2s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
Vb3 c3s 0 {dvdd*floor(code/8)}
Vbe bes 0 {dvdd}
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
Lcoil lc lr 22u
Rcoil lr 0 18.43
Ccoil lc 0 5p

.control
op
let mmin = 10
let mib = 10
let m = abs(@n.xip.xcore.xc1.xmb1.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc1.xmb1.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
if m < mib
 let mib = m
end
let m = abs(@n.xip.xcore.xc1.xmb2.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc1.xmb2.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xm3.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc1.xm3.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmn5.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc1.xmn5.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmn6.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc1.xmn6.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmn7.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc1.xmn7.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmc7.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc1.xmc7.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmc8.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc1.xmc8.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmc9.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc1.xmc9.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmb4.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc1.xmb4.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
if m < mib
 let mib = m
end
let m = abs(@n.xip.xcore.xc1.xmb5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc1.xmb5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xm4.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc1.xm4.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmp5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc1.xmp5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmp6.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc1.xmp6.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmp7.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc1.xmp7.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmc5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc1.xmc5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmc6.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc1.xmc6.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc1.xmc10.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc1.xmc10.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmb1.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc2.xmb1.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
if m < mib
 let mib = m
end
let m = abs(@n.xip.xcore.xc2.xmb2.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc2.xmb2.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xm3.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc2.xm3.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmn5.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc2.xmn5.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmn6.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc2.xmn6.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmn7.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc2.xmn7.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmc7.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc2.xmc7.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmc8.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc2.xmc8.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmc9.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc2.xmc9.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmb4.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc2.xmb4.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
if m < mib
 let mib = m
end
let m = abs(@n.xip.xcore.xc2.xmb5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc2.xmb5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xm4.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc2.xm4.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmp5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc2.xmp5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmp6.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc2.xmp6.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmp7.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc2.xmp7.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmc5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc2.xmc5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmc6.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc2.xmc6.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc2.xmc10.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc2.xmc10.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmb1.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc3.xmb1.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
if m < mib
 let mib = m
end
let m = abs(@n.xip.xcore.xc3.xmb2.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc3.xmb2.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xm3.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc3.xm3.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmn5.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc3.xmn5.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmn6.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc3.xmn6.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmn7.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc3.xmn7.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmc7.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc3.xmc7.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmc8.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc3.xmc8.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmc9.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc3.xmc9.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmb4.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc3.xmb4.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
if m < mib
 let mib = m
end
let m = abs(@n.xip.xcore.xc3.xmb5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc3.xmb5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xm4.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc3.xm4.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmp5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc3.xmp5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmp6.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc3.xmp6.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmp7.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc3.xmp7.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmc5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc3.xmc5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmc6.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc3.xmc6.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc3.xmc10.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc3.xmc10.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmb1.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc4.xmb1.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
if m < mib
 let mib = m
end
let m = abs(@n.xip.xcore.xc4.xmb2.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc4.xmb2.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xm3.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc4.xm3.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmn5.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc4.xmn5.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmn6.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc4.xmn6.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmn7.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc4.xmn7.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmc7.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc4.xmc7.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmc8.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc4.xmc8.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmc9.nsg13_hv_nmos[vds])-abs(@n.xip.xcore.xc4.xmc9.nsg13_hv_nmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmb4.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc4.xmb4.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
if m < mib
 let mib = m
end
let m = abs(@n.xip.xcore.xc4.xmb5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc4.xmb5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xm4.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc4.xm4.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmp5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc4.xmp5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmp6.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc4.xmp6.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmp7.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc4.xmp7.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmc5.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc4.xmc5.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmc6.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc4.xmc6.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let m = abs(@n.xip.xcore.xc4.xmc10.nsg13_hv_pmos[vds])-abs(@n.xip.xcore.xc4.xmc10.nsg13_hv_pmos[vdss])
if m < mmin
 let mmin = m
end
let vcmv = v(xip.vcm)
echo "margin_min_v = $&mmin"
echo "margin_ib_v = $&mib"
echo "vcm_v = $&vcmv"
.endc
.end
