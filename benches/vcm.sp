* vsine_vcm bench: level, output impedance, settling after en, supply current
* Load: 10 pF at vcm for the capacitors and X terminals that return to it. ibias is the
* 10 uA PTAT that vsine_bias sources into the pin.
vdd avdd 0 {vdd}
Bib avdd ibs I=10u*(temper+273.15)/300.15
vibm ibs ibias 0
* en: AVDD level through 1 kohm, 2 ns edges, rising at 1 us
ven sen 0 dc {vdd} pulse(0 {vdd} 1u 2n 2n 100u 200u)
ren sen en 1k
* ac probe current into vcm
iac 0 vcm dc 0 ac 1
cl vcm 0 10p
xv vcm en ibias avdd 0 vsine_vcm
.control
op
let vc = v(vcm)
let rt = v(vcm)/v(avdd)
let id = (-i(vdd)-i(vibm))*1e6
let vr = v(xv.vref)
let off = (v(vcm)-v(xv.vref))*1e3
echo "vcm_v = $&vc"
echo "vcm_ratio = $&rt"
echo "vcm_offset_mv = $&off"
echo "idd_ua = $&id"
let t = v(avdd)/2
set vh = $&t
let t = i(vibm)
set ibm = $&t
ac dec 20 10k 100meg
let zm = abs(v(vcm))
meas ac zout_1mhz_ohm find zm at=1meg
meas ac zout_5mhz_ohm find zm at=5meg
meas ac zout_20mhz_ohm find zm at=20meg
alter iac ac = 0
tran 5n 12u
let vf = v(vcm)[length(v(vcm))-1]
* settled: within 1% of the final value from then on
let bad = abs(v(vcm)-vf) gt 0.01*vf
let tlast = vecmax(time*bad)
meas tran t_en when v(en)=$vh rise=1
let tsu = (tlast-t_en)*1e6
echo "t_settle_us = $&tsu"
meas tran ioff avg i(vdd) from=0.2u to=0.9u
let idoff = (-ioff-$ibm)*1e6
echo "idd_off_ua = $&idoff"
.endc
.end
