* ilro_cp: cascoded 10 uA charge pump on vc, steered by up and dn

.subckt ilro_cp vdd vss up dn en nb nc pb pc vc

* enable
xmie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sink, 16 single-unit fingers for 0.5% sigma against the reference diode
xmnb1 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb2 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb3 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb4 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb5 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb6 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb7 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb8 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb9 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb10 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb11 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb12 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb13 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb14 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb15 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnb16 ns nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmnc nd nc ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28

* source, 16 units for about 0.8% sigma against the pmos diode
xmpb1 ps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb2 ps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb3 ps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb4 ps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb5 ps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb6 ps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb7 ps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb8 ps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc pd pc ps vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=16 ad=9.28 as=9.28 pd=65.28 ps=65.28

* steering
* dump the idle current to a rail to keep the cascodes saturated and nd and pd near vc
xmnsw vc dn nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnsd vdd up nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsw vc dn pd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpsd vss up pd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold vc at vss while disabled
xmhold vc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ilro_cp
