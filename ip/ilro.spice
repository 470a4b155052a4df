* ilro: top of the injection-locked relaxation oscillator
* included by the decks, not listed as a cell

.subckt ilro vdd vss iref en ref inj0 inj1 inj2 clk

xbias vdd vss iref en nb nc pb pc ilro_bias
xladder vdd vss en vhi vlo ilro_ladder
xcp vdd vss up dn en nb nc pb pc vc ilro_cp
xcap vc vss ilro_cap
xcomphi vdd vss en vc vhi reset nb pb ilro_comp
xcomplo vdd vss en vlo vc set nb pb ilro_comp
xlatch vdd vss en set reset q up dn clk ilro_latch
xinj vdd vss en ref inj0 inj1 inj2 nb nc vc ilro_inj

* estimated wire loads
* vc is the longest run
cw_vc vc vss 15f
cw_vhi vhi vss 5f
cw_vlo vlo vss 5f
cw_set set vss 3f
cw_reset reset vss 3f
cw_up up vss 4f
cw_dn dn vss 4f
cw_nb nb vss 10f
cw_nc nc vss 10f
cw_pb pb vss 8f
cw_pc pc vss 8f

.ends ilro
