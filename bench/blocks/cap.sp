ilro_cap capacitance between top and bot
vdd vdd 0 {vdd}
vtop top 0 dc {vdd/2} ac 1
xcap top 0 ilro_cap

.control
ac lin 1 1meg 1meg
let cap = -1e15*imag(i(vtop))/(2*pi*1e6)
echo "cap_ff = $&cap"
.endc
.end
