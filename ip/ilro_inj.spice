.subckt ilro_inj vdd vss en ref inj0 inj1 inj2 nb nc vc

* complementary reference
xr1n n1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1p n1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr2n rp n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2p rp n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pass gate in place of a third inverter keeps rb in step with rp
xrtn n1 vdd rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtp n1 vss rb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sink while ref is low
* enable in series with the output switches, because a bare switch kicks vc at every ref edge with injection off
xsnk vc rb sk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xskon sk on tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsnd vdd rp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xton tail on tsum vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl0s tsum inj0 l0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl0c l0 nc l0m vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl0b l0m nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xl1s tsum inj1 l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1c l1 nc l1m vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xl1b l1m nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 nf=2 ad=0.44 as=0.44 pd=4.16 ps=4.16
xl2s tsum inj2 l2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2c l2 nc l2m vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
xl2b l2m nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 nf=4 ad=0.87 as=0.87 pd=8.32 ps=8.32

* source mirror feed, the same binary legs
xpon pg on psum vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm0s psum inj0 m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm0c m0 nc m0m vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm0b m0m nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xm1s psum inj1 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1c m1 nc m1m vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm1b m1m nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 nf=2 ad=0.44 as=0.44 pd=4.16 ps=4.16
xm2s psum inj2 m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm2c m2 nc m2m vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
xm2b m2m nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 nf=4 ad=0.87 as=0.87 pd=8.32 ps=8.32

* source, steered into vc while ref is high
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xps ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsrc vc rb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspon sp onb ps vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsrd vss rp ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* off clamps
xcla pg on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* hold tsum at vss, because nb and nc falling at en pull the leg nodes below vss and xton then
* leaks nanoamps out of vc
xcln tsum onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* edge delay line
xe1n e1 rp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe1p e1 rp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slow rising edges of e2 and e3 set the reset pulse width
xe2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe3n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe3p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* idle timer of about 300 ns
* standard-threshold pull-ups, because an lvt one leaks more than the quarter unit at 105 c
xurp h1 rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xurq x e2 h1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xufp h2 rp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xufq x e3 h2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* four unit sources in series give about a quarter unit
xtc x nc xm1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb1 xm1 nb xm2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xtb2 xm2 nb xm3 vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xtb3 xm3 nb xm4 vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xtb4 xm4 nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=6 ad=0.22 as=0.22 pd=2.08 ps=2.08
xcap x vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
* long devices, so the slow input draws little current
xx1n xn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xx1p xn x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xx2n act xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xx2p act xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* on = en and act and a code other than 0
xgn1 onb en g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn2 g1 act g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn3 g2 inj0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn4 g2 inj1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgn5 g2 inj2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp1 onb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp2 onb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp3 g3 inj0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgp4 g4 inj1 g3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgp5 onb inj2 g4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xon1n on onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon1p on onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends ilro_inj
