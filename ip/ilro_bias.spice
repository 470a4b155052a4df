* ilro_bias: low-voltage cascode mirror of the 10 uA at iref
* every block mirrors whole units of 0.625 uA (nfet w=0.75 l=6, pfet w=1.5 l=8)

.subckt ilro_bias vdd vss iref en nb nc pb pc

* enable
xmie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference diode, 16 units
xmrc iref nc x1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
* draw as 16 single-unit fingers, because the kit scales nfet_01v8 corner and mismatch shift with w
xmrb1 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb2 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb3 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb4 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb5 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb6 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb7 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb8 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb9 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb10 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb11 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb12 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb13 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb14 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb15 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmrb16 x1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
* metal link, because a pass gate here carries no dc and forces gmin stepping
rlink iref nb sky130_fd_pr__res_generic_m1 w=0.14 l=1

* pmos diode branch, 16 units to keep the source's mismatch down
xmpnc pb nc x2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
* 0.5% sigma against the reference diode
xmpnb1 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb2 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb3 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb4 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb5 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb6 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb7 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb8 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb9 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb10 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb11 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb12 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb13 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb14 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb15 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpnb16 x2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmppc pb pc x3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=16 ad=9.28 as=9.28 pd=65.28 ps=65.28
* l=8 for about 0.8% sigma against the pump's source, more area slows start-up
xmppb1 x3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmppb2 x3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmppb3 x3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmppb4 x3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmppb5 x3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmppb6 x3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmppb7 x3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmppb8 x3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nmos cascode gate, about 0.2 V above vdsat
xmncb x4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=8 nf=3 ad=1.31 as=1.31 pd=10.74 ps=10.74
xmncc nc pc x4 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74
xmncd nc nc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pmos cascode gate, every pmos source sits at the resistor's drop of about 0.27 V
xmpcb x5 nb vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=6 nf=3 ad=0.65 as=0.65 pd=6.24 ps=6.24
xmpcc pc nc x5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=3 ad=0.44 as=0.44 pd=4.74 ps=4.74
xrpc vdd x6 vss sky130_fd_pr__res_high_po w=0.35 l=160
xmpcd pc pc x6 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74

* start-up, lifts nc when iref rises to the rail with no current flowing
* lvt, so nc lifts before iref overcharges the mirror gates
xmst vdd iref nc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off state
xmoffr iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffc nc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffq pc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ilro_bias
