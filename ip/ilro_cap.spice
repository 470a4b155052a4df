* ilro_cap: timing capacitor on vc

.subckt ilro_cap top bot

* 0.77 pF of mim, 0.80 pF with the metal4 over its bottom plate as extracted. the rest of vc's
* 1 pF is its load at tt: the drawn pump's output, 28 fF while the source drives vc and 14 fF
* while the sink does, two drawn comparator inputs of about 27 fF, the transconductor's output
* of 10 fF and 15 fF of wire. the size also centres the two crossings in the window with the
* drawn comparator's loop delay
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4

.ends ilro_cap
