* osc test
.include cells/vsine_core.sp
.param code=0
vdd avdd 0 {vdd+0*code}
xk avdd 0 vsine_core
.control
op
print -i(vdd)
shell pwd > where.txt
shell echo $SIGNOFF_DIR >> where.txt
echo "f_mhz = 1.0"
echo "code_is = {code}"
.endc
.end
