gain block bench
Vdd vdd 0 {vdd}
.control
op
echo "placeholder = 1"
.endc
.end
