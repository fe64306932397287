* det: AGC detector alone with a sine at sense (design check only)
vdd avdd 0 {vdd}
vss avss 0 0
vcm vcm 0 {0.5*vdd}
vs sense vcm sin(0 {code*0.02} 1.2meg)
bi4 avdd i4tail i=4.5u
biag avdd iagc i=10u
voe oe 0 3.3
ven en 0 3.3
rib4 ib4 0 100k
xagc sense vcm i4tail ib4 oe en iagc avdd avss vsine_agc
.control
tran 20n 30u
meas tran dm avg v(xagc.detf) from=20u to=30u
meas tran rm avg v(xagc.reff) from=20u to=30u
meas tran sacm avg v(xagc.sac) from=20u to=30u
meas tran dsm avg v(xagc.ds) from=20u to=30u
meas tran dspp pp v(xagc.ds) from=20u to=30u
let d_mv = 1000*(dm - rm)
print d_mv
.endc
.end
