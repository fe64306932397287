* wrdata format check: an RC low-pass driven by a 2 MHz sine (tests/test_wave.py)
V1 in 0 sin(0 1 2e6)
R1 in out 1k
C1 out 0 100p
V2 en 0 pulse(0 1.2 1u 2n 2n 10u 20u)
.tran 10n 5u
.control
set wr_singlescale
set wr_vecnames
run
let vo = v(out)
wrdata rc_tran.dat vo v(in) i(V1) v(en)
.endc
.end
