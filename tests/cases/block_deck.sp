ilro test deck for the block runner
.include ip/ilro.spice
.param fref=8e6
vdd vdd 0 {vdd}
.control
echo "value = 1"
.endc
.end
