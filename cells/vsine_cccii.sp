* test
.subckt vsine_cccii y x zp zn ib avdd avss
R1 y x 1k
.ends
