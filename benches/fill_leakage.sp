FILL supply current between VDD and VSS
xfill vdd vss FILL
vdd vdd 0 {vdd}
vss vss 0 0
.control
op
let current_pa = 0 - i(vdd) * 1e12
echo "current_pa = $&current_pa"
.endc
.end
