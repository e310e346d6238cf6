# Resistor pair test cell

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

proc place {cell instance x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

# Make one rppd and one rhigh
set l 5.0
set rppd [magic::gencell_makecell sg13g2::rppd w 0.5 l $l bar 0 guard 1 doports 0]
set rhigh [magic::gencell_makecell sg13g2::rhigh w 0.5 l $l bar 0 guard 1 doports 0]
puts "resistor_pair: devices $rppd $rhigh"

cellname create resistor_pair
load resistor_pair
drc off

# Place them side by side with their rings joined in metal1
set x1 0.0
set x2 3.0
place $rppd xr1 $x1 0
place $rhigh xr2 $x2 0
rect metal1 [expr {$x1 + 0.81}] -0.3 [expr {$x2 - 0.81}] 0.3

# Bring both ends of each resistor out of its ring in metal2
set yt [expr {$l / 2.0 + 0.1}]
set yo [expr {$l / 2.0 + 1.8}]
foreach x [list $x1 $x2] {
    rect metal2 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $yo
    rect metal2 [expr {$x - 0.1}] -$yo [expr {$x + 0.1}] -$yt
}

# Label the rppd ends A1 B1, the rhigh ends A2 B2 and the rings VSS
set yp [expr {$yo - 0.3}]
pin A1 metal2 [expr {$x1 - 0.1}] $yp [expr {$x1 + 0.1}] $yo
pin B1 metal2 [expr {$x1 - 0.1}] -$yo [expr {$x1 + 0.1}] -$yp
pin A2 metal2 [expr {$x2 - 0.1}] $yp [expr {$x2 + 0.1}] $yo
pin B2 metal2 [expr {$x2 - 0.1}] -$yo [expr {$x2 + 0.1}] -$yp
pin VSS metal1 [expr {$x1 + 1.2}] -0.3 [expr {$x1 + 1.5}] 0.3

# Check in Magic and write GDS
select top cell
drc on
drc check
drc catchup
puts "resistor_pair: magic drc count [drc list count total]"
gds write resistor_pair.gds
puts "resistor_pair: wrote resistor_pair.gds"
quit -noprompt
