* loop-gain format check: T = 10/(1+jf/fp), fp = 1/(2 pi 1k 100p) (tests/test_stb.py)
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 100p
.ac dec 50 1e3 1e9
.control
set wr_singlescale
set wr_vecnames
run
let lg = 10*v(out)
let lg_re = real(lg)
let lg_im = imag(lg)
wrdata lg_split.dat lg_re lg_im
wrdata lg_complex.dat lg
.endc
.end
