* agc_set: the amplitude loop's setpoint, the AGC alone in a loop with a plant of the core.
* The plant stands in for the core and buffer: COIL = vcm + A sin(2 pi 2 MHz t) with
* A = 200 mV + 0.3 V/uA (IB4 - 0.5 I4TAIL), held between 0 and 600 mV, so that it starts near
* 200 mV from the preset. The loop settles on the PI's integrator, so the amplitude it settles at
* is the AGC's setpoint, set by the replica taps and the offsets of its pairs, whatever the
* plant.
* I4TAIL is the core's tail at code {code} (35 - code units of 0.114 uA, PTAT); IB4 goes into
* a 0.6 V source. BIAS_EN high from the start, OSC_EN rising at 5 us.
* Prints drift_mv (the change of the mean A from 160..180 us to 180..200 us) and, if it is under
* 2 mV, coil_mv (the mean A over 180 to 200 us).
.option rshunt=1e12
* KLU, the configuration's solver: with Sparse 1.3 one mismatch sample (tt, code 0, sample 2)
* stopped with a time step too small as the hold after the release ended (design notes, item 58)

vavdd avdd 0 {vdd}
Bib avdd iagc I=10u*(temper+273.15)/300.15
Bi4 avdd i4tail I={(35-code)*0.114e-6}*(temper+273.15)/300.15
Vib4 ib4 0 0.6
* vcm: the core's level, 0.5 AVDD, from a source
Vvcm vcm 0 {vdd/2}
ven en 0 {vdd}
voe oe 0 pwl(0 0 5u 0 5.02u {vdd})
* the plant's envelope and the COIL it makes
Benv ampr 0 V = min(0.6, max(0, 0.2 + 0.3e6*(i(Vib4) - 0.5*{(35-code)*0.114e-6}*(temper+273.15)/300.15)))
* a 1 us lag smooths the clamps' corners for the time step
Renv ampr amp 1k
Cenv amp 0 1n
Bcoil coil 0 V = v(vcm) + v(amp)*sin(2*pi*2e6*time)

* stl (COIL settled, from the ready cell) tied high: the plant does not move COIL's mean
* the code's MSB, which sets the PI's capacitor
vb3 b3 0 {code >= 8 ? vdd : 0}
vb3b b3b 0 {code >= 8 ? 0 : vdd}
xagc coil vcm i4tail ib4 oe en en b3 b3b iagc avdd 0 vsine_agc

.control
save v(amp) v(xagc.vint)
tran 10n 200u
meas tran a1 avg v(amp) from=160u to=180u
meas tran a2 avg v(amp) from=180u to=200u
let cm = a2*1e3
let dr = (a2-a1)*1e3
echo "drift_mv = $&dr"
* print the setpoint only once the loop has settled (under 2 mV in 20 us)
if abs(dr) < 2
 echo "coil_mv = $&cm"
else
 echo "agc_set: the amplitude still moves, no setpoint"
end
.endc
.end
