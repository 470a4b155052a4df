ilro_bias operating point and copies
.param vcp=0.45
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 10u
rref vdd iref 20meg
xbias vdd 0 iref en nb nc pb pc ilro_bias

* 16-unit cascoded copies into the pump's worst drains
vsnk dsnk 0 {vcp}
xsc dsnk nc s1 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
xsb1 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb2 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb3 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb4 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb5 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb6 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb7 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb8 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb9 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb10 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb11 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb12 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb13 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb14 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb15 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xsb16 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
vsrc dsrc 0 {vdd-vcp}
xpc dsrc pc s2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=16 ad=9.28 as=9.28 pd=65.28 ps=65.28
xpb1 s2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb2 s2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb3 s2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb4 s2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb5 s2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb6 s2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb7 s2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb8 s2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
op
print v(nb) v(nc) v(pb) v(pc) v(s1) v(s2) i(vsnk) i(vsrc) i(vdd)
let isnk = -i(vsnk)*1e6
let isrc = i(vsrc)*1e6
let ibias = (-i(vdd)*1e6) - isrc
echo "sink_ua = $&isnk"
echo "source_ua = $&isrc"
echo "bias_ua = $&ibias"
.endc
.end
