* ilro_ladder: res_high_po divider for the comparator thresholds, vhi = 2/3 vdd, vlo = 1/3 vdd

.subckt ilro_ladder vdd vss en vhi vlo

* enable
xmie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* end switches, sized for about the same on-resistance at tt so that the midpoint stays at vdd/2
xmst top enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
xmsb bot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* divider, 6 uA at 1.98 V with res low
xr1 top t1 vss sky130_fd_pr__res_high_po w=0.35 l=43
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=43
xr3 t2 vhi vss sky130_fd_pr__res_high_po w=0.35 l=43
xr4 vhi t3 vss sky130_fd_pr__res_high_po w=0.35 l=43
xr5 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=43
xr6 t4 vlo vss sky130_fd_pr__res_high_po w=0.35 l=43
xr7 vlo t5 vss sky130_fd_pr__res_high_po w=0.35 l=43
xr8 t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=43
xr9 t6 bot vss sky130_fd_pr__res_high_po w=0.35 l=43

* tap decoupling, 0.2 pF at cap low
xch vhi vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcl vlo vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends ilro_ladder
