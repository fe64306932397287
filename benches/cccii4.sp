* cccii4: the gain stage CCCII4 alone, with its own sizes (as in vsine_core), at IB4 = code x 0.25 uA
* (PTAT). y and x at VCM; zp and zn at VCM through 0 V ammeters. Prints RX4, the imbalance of its
* IB sources (the DC current the y node needs to stay at VCM: through R1 it is the stage's offset,
* and the DC loop turns it into a DC part of i3), its zp and zn DC errors, and R1/RX4.
vdd avdd 0 {vdd}
vss avss 0 0
bib avdd ib i=code*0.25u*(temper+273.15)/300.15
vym ym 0 {0.5*vdd}
vd y ym dc 0
vx x 0 {0.5*vdd}
vzp zp 0 {0.5*vdd}
vzn zn 0 {0.5*vdd}
* the gain stage's sizes of vsine_core; its zn cascodes here take their gates at x (in the core
* they are its current limit, biased from 3 IB4), so the DC errors are those of the stage itself
xc y x zp zn ib x x nbc pbc avdd avss vsine_cccii wtn=6u ltn=1u ngtn=1 wtp=24u ltp=1u ngtp=2
+ wmn=4u lmn=1u wmp=8u lmp=1u wbn=32u lbn=2u wbp=24u lbp=6u wcn=0.5u lcn=2u wcp=1u lcp=2u
.control
dc vd -0.002 0.002 0.0005
let ix = i(vx)
let gx = (ix[8]-ix[0])/0.004
let rx4_kohm = 1e-3/gx
let k_r1 = 56e3*gx
let dib_na = 1e9*i(vd)[4]
let ezp_na = -1e9*i(vzp)[4]
let ezn_na = -1e9*i(vzn)[4]
let ex_na = 1e9*ix[4]
let dib_abs_na = abs(dib_na)
print rx4_kohm k_r1 dib_na dib_abs_na ezp_na ezn_na ex_na
.endc
.end
