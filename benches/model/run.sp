* model run: the behavioural model (models/vsine.va) at code {code}, from the release at t = 0
* with a kick on y1..y3 (a start phase). meas/model_bench.py puts the corner's header and the
* model's card (every parameter from the block decks) before this text, and sets the kick, the
* time step and the run's length.
N1 y1 y2 y3 y4 coil i3 ib4 vsine_par
.ic @IC@
.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @TEND@ uic
let i3 = v(i3)
let vcoil = v(coil)
let ib4 = v(ib4)
let vy1 = v(y1)
wrdata model.dat i3 vcoil ib4 vy1
.endc
.end
