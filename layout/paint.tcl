# Painting words shared by the cell scripts in layout/ (Magic, sky130A tech). Every
# coordinate is in um and carries its own unit, so Magic's display units are left alone
# (the device generators misdraw under 'units microns').
# Each cell script places the kit's generated devices and draws its own wires with these;
# nothing here places or routes anything by itself.

# a rectangle of one Magic type
proc rect {type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# a via centred at (x, y), half-size h. The lower metal is grown 0.04 um (via1) or 0.05 um
# (via2, via3) past the contact along lo_dir, the upper along hi_dir (x, y or xy): the
# one-direction enclosures of via.5a, met2.5 and via2.4a that the contact area alone misses.
proc via {type x y {h 0.13} {lo_dir y} {hi_dir x}} {
    set lo [dict get {via1 metal1 via2 metal2 via3 metal3} $type]
    set hi [dict get {via1 metal2 via2 metal3 via3 metal4} $type]
    set e [expr {$type eq "via1" ? 0.04 : 0.05}]
    foreach m [list $lo $hi] d [list $lo_dir $hi_dir] {
        set gx [expr {$d ne "y" ? $h + $e : $h}]
        set gy [expr {$d ne "x" ? $h + $e : $h}]
        rect $m [expr {$x - $gx}] [expr {$y - $gy}] [expr {$x + $gx}] [expr {$y + $gy}]
    }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a port: metal drawn in the top cell and labelled with the schematic's port name
proc pin {name type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    label $name c $type
}

# the kit's device generator: returns the name of a new cell drawn with these parameters
proc device {gencell args} {
    return [magic::gencell_makecell sky130::$gencell {*}$args]
}

# one instance of a generated cell, its origin (the device's centre) at (x, y)
proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}
