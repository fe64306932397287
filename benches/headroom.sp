* headroom: the core's saturation margins, oscillator running
* OSC_EN rises at 5 us from standby; the run ends at 110 us (250 us at code 15 and 160 us at
* code 0 below 0 C, where the amplitude creeps back from its undershoot after the start-up). For
* every IB source, translinear output device, Z-mirror copy and cascode of the four CCCIIs,
* margin = |VDS| - |VDSsat| (PSP's vdss), the smallest over the last five cycles. Prints
* margin_min_v, margin_ib_v (XMB1 and XMB4) and vcm_v; a figure whose vectors are missing, or an
* amplitude still moving, prints nothing.
.include cells/vsine_core.sp
.include cells/vsine.sp

* 1 Tohm from every node to ground, as in the other benches of the whole oscillator: the AGC's
* bias split and the ready circuit's comparators stop the operating point without it
.option rshunt=1e12

.param trun = {temp_c < 0 ? (code == 15 ? 250e-6 : 160e-6) : 110e-6}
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
* name the devices, the IB sources XMB1 and XMB4 first
set ib = ( xmb1.nsg13_hv_nmos xmb4.nsg13_hv_pmos )
set nmos = ( xmb2.nsg13_hv_nmos xm3.nsg13_hv_nmos xmn5.nsg13_hv_nmos xmn6.nsg13_hv_nmos xmn7.nsg13_hv_nmos )
set nmos = ( $nmos xmc7.nsg13_hv_nmos xmc8.nsg13_hv_nmos xmc9.nsg13_hv_nmos )
set pmos = ( xmb5.nsg13_hv_pmos xm4.nsg13_hv_pmos xmp5.nsg13_hv_pmos xmp6.nsg13_hv_pmos xmp7.nsg13_hv_pmos )
set pmos = ( $pmos xmc5.nsg13_hv_pmos xmc6.nsg13_hv_pmos xmc10.nsg13_hv_pmos )

* save the coil, VCM and each device's VDS and VDSsat
save v(lc) v(xip.vcm)
foreach cell xc1 xc2 xc3 xc4
 foreach dev $ib $nmos $pmos
  save @n.xip.xcore.{$cell}.{$dev}[vds] @n.xip.xcore.{$cell}.{$dev}[vdss]
 end
end

* run through start-up and the amplitude loop's settling; an amplitude still moving prints no
* figure below. The schematic core's critical IB4 is higher than the drawn core's, so at the
* cold corner code 15 grows late (design notes, item 52) and runs to 250 us; the rest to 110 us.
echo "headroom: transient to $&trun s, OSC_EN at 5 us"
tran 10n $&trun 0 10n

* find the last five whole cycles of the coil voltage and the five before them
* Count rises through 50 mV rather than zero, so that a coil at rest gives no cycles.
let n = length(time)
let up = v(lc) gt 0.05
let rises = (up[1,n-1] gt up[0,n-2]) * time[1,n-1]
let tend = vecmax(rises)
let tstart = tend
repeat 5
 let tstart = vecmax(rises * (rises lt tstart))
end
let tbefore = tstart
repeat 5
 let tbefore = vecmax(rises * (rises lt tbefore))
end
if tbefore = 0
 echo "headroom: fewer than ten cycles, no figures"
 quit
end
let before = floor(mean(time lt tbefore) * n + 0.5)
let first = floor(mean(time lt tstart) * n + 0.5)
let last = floor(mean(time lt tend) * n + 0.5) - 1

* check that the amplitude has settled
let peak = vecmax(v(lc)[first,last])
let change = 100 * (peak / vecmax(v(lc)[before,first-1]) - 1)
let t1 = tstart * 1e6
let t2 = tend * 1e6
let peakmv = peak * 1e3
echo "headroom: cycles from $&t1 us to $&t2 us, peak $&peakmv mV, $&change % over the five before"
if abs(change) > 0.5
 echo "headroom: the amplitude has not settled, no figures"
 quit
end

* take each device's smallest margin over those cycles
* Reset and check both vectors of each device: an unsaved one reads as the device's last value,
* one point long, and a failed read would leave the previous device's. k counts the devices of a
* cell, so k < 2 marks its IB sources.
let mmin = 10
let mib = 10
let lost = 0
let lostib = 0
foreach cell xc1 xc2 xc3 xc4
 let k = 0
 foreach dev $ib $nmos $pmos
  let vd = 0
  let vdsat = 0
  let vd = @n.xip.xcore.{$cell}.{$dev}[vds]
  let vdsat = @n.xip.xcore.{$cell}.{$dev}[vdss]
  if length(vd) + length(vdsat) < 2 * n
   echo "headroom: no vectors for {$cell}.{$dev}"
   let lost = 1
   if k < 2
    let lostib = 1
   end
  else
   let margin = abs(vd) - abs(vdsat)
   let worst = vecmin(margin[first,last])
   echo "{$cell}.{$dev} $&worst"
   if worst < mmin
    let mmin = worst
    set least = {$cell}.{$dev}
   end
   if k < 2
    if worst < mib
     let mib = worst
    end
   end
  end
  let k = k + 1
 end
end

* report the smallest margins and VCM
let vcmv = mean(v(xip.vcm)[first,last])
if lost = 0
 echo "margin_min_v = $&mmin"
 echo "headroom: smallest at $least"
end
if lostib = 0
 echo "margin_ib_v = $&mib"
end
echo "vcm_v = $&vcmv"
.endc
.end
