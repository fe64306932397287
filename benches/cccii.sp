* cccii: one section CCCII alone. RX against UT/(2 IB), zp/zn match and the inner-pole frequency,
* at IB(code) = (6 + 2 code) x 50 nA, PTAT (the bias DAC's law). y is driven from VCM by a small
* source; x, zp and zn sit at VCM through 0 V ammeters (the next stages are low-impedance nodes).
vdd avdd 0 {vdd}
vss avss 0 0
bib avdd ib i=(6+2*code)*50n*(temper+273.15)/300.15
* bench probes: the temperature and IB as node voltages for the .control arithmetic
btk tk 0 v=temper+273.15
bibv ibv 0 v=(6+2*code)*50n*(temper+273.15)/300.15
vym ym 0 {0.5*vdd}
vd y ym dc 0 ac 1
vx x 0 {0.5*vdd}
vzp zp 0 {0.5*vdd}
vzn zn 0 {0.5*vdd}
xc y x zp zn ib nbc pbc nbc pbc avdd avss vsine_cccii
.control
dc vd -0.002 0.002 0.0005
let ut = 1.380649e-23*v(tk)[4]/1.602177e-19
let ibr = v(ibv)[4]
let ix = i(vx)
let izp = -i(vzp)
let izn = -i(vzn)
let gx = (ix[8]-ix[0])/0.004
let gzp = (izp[8]-izp[0])/0.004
let gzn = (izn[8]-izn[0])/0.004
let rx_kohm = 1e-3/gx
let rx_ideal_kohm = 1e-3*ut/(2*ibr)
let rx_ratio = rx_kohm/rx_ideal_kohm
let zp_gain = gzp/gx
let zn_gain = gzn/gx
let zmis_pct = 100*abs(zn_gain/abs(zp_gain)-1)
print rx_kohm rx_ideal_kohm rx_ratio zp_gain zn_gain zmis_pct
ac dec 40 10k 2g
let hzp = -i(vzp)
let ph = 180/pi*(cph(hzp)-cph(hzp[0]))
meas ac f45_hz when ph=-45
meas ac ph_1mhz find ph at=1e6
meas ac ph_4mhz find ph at=4e6
let f_inner_mhz = f45_hz/1e6
print f_inner_mhz
.endc
.end
