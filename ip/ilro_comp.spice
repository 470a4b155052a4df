* ilro_comp: open-loop rail-to-rail comparator, out high when inp > inm

.subckt ilro_comp vdd vss en inp inm out nb pb

* enable
xmie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tails on a short channel, because full unit area on nb and pb slows bias start-up
xmtn tn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtp tp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pairs, two fingers each for the common-centroid quad
* pmos pair sized for trip sigma, nmos pair small to limit vhi kick and loop delay
xmn1 a inp tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmn2 b inm tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmp1 c inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmp2 d inm tp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* folded loads, a carries i(mn1) + i(mp2)
* keep l=1 although the loads set half the trip sigma, because longer ones add loop delay
xmnc c c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.14 as=0.14 pd=1.58 ps=1.58
xmnd d d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.14 as=0.14 pd=1.58 ps=1.58
xmna a d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.14 as=0.14 pd=1.58 ps=1.58
xmnb b c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.14 as=0.14 pd=1.58 ps=1.58
xmpa a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* push-pull gain node x, both sides copied 1:2
xmpx x a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmpy y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmny y y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.14 as=0.14 pd=1.58 ps=1.58
xmnx x y vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xmoff x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xmi1n xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2n out xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2p out xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends ilro_comp
