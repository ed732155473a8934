bias block bench placeholder
vdd vdd 0 {vdd}
rl vdd 0 1k
.control
op
echo "placeholder = 1"
.endc
.end
