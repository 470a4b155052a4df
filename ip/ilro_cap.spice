* ilro_cap: timing capacitor on vc

.subckt ilro_cap top bot

* 0.946 pF of mim, with the rest of vc's 1 pF in its load at tt: the pump's drain, 16 fF while
* the source drives vc and 5.5 fF while the sink does (ac at vdd/2, 11 fF on average), two
* comparator inputs of 10 fF, the transconductor's output of 10 fF and 15 fF of wire
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6

.ends ilro_cap
