* op stub
.include ../spice/fouref_core.spice
vdd vdd 0 {vdd}
x1 vdd 0 fouref_core
.control
op
print v(vdd)
echo "vref_mv = 500"
.endc
.end
