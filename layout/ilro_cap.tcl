# size from ip/ilro_cap.spice
set side 19.4

cellname rename (UNNAMED) ilro_cap
load ilro_cap
box 0um 0um 0um 0um

# capacitor
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1 w $side l $side
select cell xc1
lassign [sky130::getbox] left bottom right top
select clear

# ports: top plate in the middle of the capm, bottom plate on the metal4 strip at the right edge
proc pad {name layer x y} {
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    paint $layer
    label $name c $layer
}
set middle [expr {($bottom + $top) / 2.0}]
pad top metal4 [expr {$left + 0.2 + $side / 2.0}] $middle
pad bot metal4 [expr {$right - 0.26}] $middle

file mkdir build/gds
gds write build/gds/ilro_cap.gds
quit -noprompt
