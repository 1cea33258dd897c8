vcm check
vdd vdd 0 {vdd}
x1 vdd vcmo 0 vcm
.control
op
print v(vcmo) 
print i(vdd)
.endc
.end
