* ilro_cap: timing capacitor on vc

.subckt ilro_cap top bot

* 0.77 pF, because the load on vc adds the rest of 1 pF at tt
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4

.ends ilro_cap
