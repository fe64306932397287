* osc.dat of known figures for meas/osc_post.py (tests/test_osc.py): a 2 MHz oscillation
* enabled at 1 us, coil envelope 200 mV*(1-exp(-(t-1us)/2us)) so t90 = 2us*ln(10) = 4.605 us,
* i3 140 nA with 1% third harmonic (THD 1%), supply current 0.8 mA + 5 uA
.param f0=2e6 ten=1u tau=2u
Ven ven 0 pulse(0 1.2 0.999u 2n 2n 1 2)
Bc vcoil 0 V = 0.2*(1-exp(-(time-ten)/tau))*u(time-ten)*sin(2*pi*f0*(time-ten)+0.7)
Bi i3 0 V = 140n*(1-exp(-(time-ten)/tau))*u(time-ten)*(sin(2*pi*f0*(time-ten))+0.01*sin(6*pi*f0*(time-ten)+0.4))+2n
Ba iavdd 0 V = 0.8m+0.1m*sin(4*pi*f0*time)
Bd idvdd 0 V = 5u
Rc vcoil 0 1k
Ri i3 0 1k
Ra iavdd 0 1k
Rd idvdd 0 1k
.tran 1n 75u 0 5n
.control
set wr_singlescale
set wr_vecnames
run
let i3 = v(i3)
let vcoil = v(vcoil)
let iavdd = v(iavdd)
let idvdd = v(idvdd)
let ven = v(ven)
wrdata osc.dat i3 vcoil iavdd idvdd ven
.endc
.end
