* vsine_ls bench: delays, static current, output with DVDD absent
* The input comes from a DVDD-level source through 1 kohm with 2 ns edges; each output carries
* 50 fF (a few gate loads of the receiving block).
vdd avdd 0 {vdd}
vdv dvdd 0 dc {dvdd} pwl(0 {dvdd} 3u {dvdd} 4u 0)
* in: pulse for the delays (100 ns up, 500 ns down), high again at 1.5 us, then it falls with
* dvdd between 3 us and 4 us (DVDD removed while the bit is high).
vin src 0 dc 0 pwl(0 0 100n 0 102n {dvdd} 500n {dvdd} 502n 0 1.5u 0 1.502u {dvdd} 3u {dvdd} 4u 0)
rin src in 1k
xls in out outb dvdd avdd 0 vsine_ls
cout out 0 50f
coutb outb 0 50f
.control
* static current with in low and in high (DC, dvdd present)
op
let t = v(avdd)/2
set vh = $&t
let t = v(dvdd)
set dv = $&t
let t = v(dvdd)/2
set dh = $&t
let t = -i(vdd)*1e9
set idd_lo = $&t
alter vin dc = $dv
op
let t = -i(vdd)*1e9
set idd_hi = $&t
let t = v(out)
set out_hi = $&t
* with dvdd and in both at 0 V (DC)
alter vin dc = 0
alter vdv dc = 0
option gmin=1e-18
op
option gmin=1e-12
let t = v(out)
set out_off = $&t
let t = v(outb)
set outb_off = $&t
let t = v(outb)/v(avdd)
set outb_frac = $&t
alter vdv dc = $dv
* delays
tran 20p 1.2u
meas tran t_rise_s trig v(in) val=$dh rise=1 targ v(out) val=$vh rise=1
meas tran t_fall_s trig v(in) val=$dh fall=1 targ v(out) val=$vh fall=1
meas tran tb_rise_s trig v(in) val=$dh rise=1 targ v(outb) val=$vh fall=1
meas tran tb_fall_s trig v(in) val=$dh fall=1 targ v(outb) val=$vh rise=1
let t_rise_ns = t_rise_s*1e9
let t_fall_ns = t_fall_s*1e9
let tb_rise_ns = tb_rise_s*1e9
let tb_fall_ns = tb_fall_s*1e9
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "tb_rise_ns = $&tb_rise_ns"
echo "tb_fall_ns = $&tb_fall_ns"
* DVDD removed while the bit is high: time until out falls (leakage reset). gmin is
* lowered so that the numerical shunt does not mask femtoampere leakage.
option gmin=1e-18
tran 10m 100 0 10m
meas tran t_reset_s when v(out)=$vh fall=1 td=4u
meas tran out_end find v(out) at=100
let t_reset_ms = t_reset_s*1e3
echo "t_reset_ms = $&t_reset_ms"
echo "out_end_v = $&out_end"
echo "idd_low_na = $idd_lo"
echo "idd_high_na = $idd_hi"
echo "out_high_v = $out_hi"
echo "out_dvdd0_v = $out_off"
echo "outb_dvdd0_v = $outb_off"
echo "outb_dvdd0_frac = $outb_frac"
.endc
.end
