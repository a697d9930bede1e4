# lintu_cg: complementary common-gate stage, feedback transistor, load and feedback capacitors

# via arrays and bars
proc via_column {type x ys {lo y} {hi x}} {
    foreach y $ys {
        if {$type eq "via1"} { via via1 $x $y 0.13 $lo $hi } else { via $type $x $y 0.14 $lo xy }
    }
}

# via1 on every listed strip at every listed height, joined by a met2 bar
proc strip_bar {xs ys} {
    foreach x $xs { via_column via1 $x $ys }
    rect metal2 [expr {[lindex $xs 0] - 0.17}] [expr {[lindex $ys 0] - 0.13}] \
        [expr {[lindex $xs end] + 0.17}] [expr {[lindex $ys end] + 0.13}]
}

# integers first to last
proc range {first last {step 1}} {
    set out {}
    for {set i $first} {$i <= $last} {incr i $step} { lappend out $i }
    return $out
}

# x of strip i and of gate j in a device of nf fingers centred at cx
proc sx {cx nf pitch i} { expr {$cx + ($i - $nf / 2.0) * $pitch} }
proc gx {cx nf pitch j} { expr {$cx + ($j - ($nf - 1) / 2.0) * $pitch} }
proc xs {cx nf pitch list} { lmap i $list {sx $cx $nf $pitch $i} }

# four heights at 0.5 um in the lower (-) or upper (+) half of a 10 um strip
proc half {cy sign} { lmap k {0 1 2 3} {expr {$cy + $sign * (2.0 + 0.5 * $k)}} }
proc half_sorted {cy sign} { lsort -real [half $cy $sign] }

# a dummy finger's gate pad and its outer strip tied to the guard ring's met1 (side +1 top, -1 bottom)
proc dummy_tie {gate_x strip_x cy side pad_in ring_in strip_end} {
    set y_ring [expr {$cy + $side * $ring_in}]
    set y_pad [expr {$cy + $side * $pad_in}]
    set y_strip [expr {$cy + $side * $strip_end}]
    rect metal1 [expr {$gate_x - 0.145}] [expr {min($y_pad, $y_ring)}] [expr {$gate_x + 0.145}] [expr {max($y_pad, $y_ring)}]
    rect metal1 [expr {$strip_x - 0.115}] [expr {min($y_strip, $y_ring)}] [expr {$strip_x + 0.115}] [expr {max($y_strip, $y_ring)}]
}

load lintu_cg -silent

# devices
set dev(mn1) [device sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 22 guard 1 viagb 100 viagt 100]
set dev(mn2) [device sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 10 guard 1 viagb 100 viagt 100]
set dev(mp1) [device sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 27 guard 1 viagb 100 viagt 100]
set dev(mp2) [device sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 24 guard 1 viagt 100]
set dev(mf) [device sky130_fd_pr__nfet_01v8_lvt w 3 l 0.5 nf 6 guard 1 viagb 100 viagt 100]
set dev(ms) [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1 viagb 100]
set dev(min) [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1 viagb 100]
set dev(mip) [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 1 viagt 100]
set dev(units) [device sky130_fd_pr__res_high_po_1p41 l 2.96 nx 8 guard 1 viagb 100]
# RBF snakes in eight segments; 13.335 um each extracts as 104.1 um, since the bends count short
set dev(rbf) [device sky130_fd_pr__res_high_po_0p35 l 13.335 nx 8 snake 1 guard 1 viagb 100]
set dev(cf) [device sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set dev(cn) [device sky130_fd_pr__cap_mim_m3_1 w 19 l 19]

load lintu_cg -silent

# floorplan
set width 55.0
set height 50.2
set yn 29.0
set yp 42.1
set xmn1 7.06
set xmn2 16.8
set xmp1 7.6
set xmp2 22.01
set xcn 11.38
set ycn 12.5
set xcf 41.43
set ycf 39.0
set xunits 37.6
set yunits 23.0
set xmf 49.45
set xrbf 39.855
set yrbf 10.3

# Input devices on the pad side, cascodes beside them, their drains meeting at OUTD between the rows.
# MN1 and MP1 carry a dummy finger at each end (gate and outer strip on the guard ring), so every
# live finger sees the same poly neighbours.
place $dev(mn1) XMN1 $xmn1 $yn
place $dev(mn2) XMN2 $xmn2 $yn
place $dev(mp1) XMP1 $xmp1 $yp
place $dev(mp2) XMP2 $xmp2 $yp

# CN flipped so that its bottom-plate strip faces the left edge and INN reaches the plate from the top and right
place $dev(cn) XCN $xcn $ycn h
place $dev(cf) XCF $xcf $ycf

# RL1, RL2 and RF1 to RF4 as one row of identical vertical unit strips, a dummy strip at each end
place $dev(units) XUNITS $xunits $yunits
place $dev(mf) XMF $xmf $yunits
place $dev(rbf) XRBF $xrbf $yrbf
place $dev(ms) XMS 45.2 8.0
place $dev(min) XMIN 48.5 8.0
place $dev(mip) XMIP 51.8 8.5

# supply bars and straps
rect metal1 0 0 $width 2.0
rect metal1 0 48.0 $width $height
rect metal1 0.1 0 0.9 23.33
rect metal1 0.1 23.1 1.3 23.33
rect metal1 12.8 23.1 13.9 23.33
rect metal1 53.8 9.5 54.8 48.0
rect nwell 14.8 [expr {$yp - 6.095}] 15.5 [expr {$yp + 6.095}]

# MN1: dummies, gate bars joined on the left in met2, VGN down the left side
set p 0.48
dummy_tie [gx $xmn1 22 $p 0] [sx $xmn1 22 $p 0] $yn -1 5.16 5.67 5.0
dummy_tie [gx $xmn1 22 $p 21] [sx $xmn1 22 $p 22] $yn 1 5.16 5.67 5.0
rect metal1 1.23 [expr {$yn + 5.16}] [expr {[gx $xmn1 22 $p 19] + 0.145}] [expr {$yn + 5.39}]
rect metal1 [expr {[gx $xmn1 22 $p 2] - 0.145}] [expr {$yn - 5.39}] [expr {[gx $xmn1 22 $p 20] + 0.145}] [expr {$yn - 5.16}]
via via1 1.4 [expr {$yn + 5.275}] 0.13 x x
via via1 [gx $xmn1 22 $p 2] [expr {$yn - 5.275}] 0.13 x x
rect metal2 1.23 [expr {$yn - 5.405}] [expr {[gx $xmn1 22 $p 2] + 0.17}] [expr {$yn - 5.145}]
rect metal2 1.23 0 1.57 [expr {$yn + 5.405}]

# MN1 drains (n1) to MN2 sources, MN1 sources (INN) up to the INN wire
strip_bar [concat [xs $xmn1 22 $p [range 1 21 2]] [xs $xmn2 10 $p [range 0 10 2]]] [half_sorted $yn -1]
strip_bar [xs $xmn1 22 $p [range 2 20 2]] [half $yn 1]
foreach x [xs $xmn1 22 $p {3 5 7}] { via_column via2 $x [half $yn 1] }
rect metal3 0 [expr {$yn + 1.8}] 6.0 [expr {$yn + 3.7}]
rect metal3 3.0 22.0 6.0 [expr {$yn + 3.7}]

# MN2: gate bars joined on the right in met1, VCN out to the right and down
rect metal1 [expr {[gx $xmn2 10 $p 1] - 0.145}] [expr {$yn + 5.16}] [expr {$xmn2 + 2.9}] [expr {$yn + 5.39}]
rect metal1 [expr {[gx $xmn2 10 $p 0] - 0.145}] [expr {$yn - 5.39}] [expr {$xmn2 + 2.9}] [expr {$yn - 5.16}]
rect metal1 [expr {$xmn2 + 2.67}] [expr {$yn - 5.39}] [expr {$xmn2 + 2.9}] [expr {$yn + 5.39}]
via via1 [expr {$xmn2 + 2.785}] $yn
rect metal2 [expr {$xmn2 + 2.6}] [expr {$yn - 0.13}] 22.5 [expr {$yn + 0.13}]
rect metal2 22.2 0 22.5 [expr {$yn + 0.13}]

# OUTD: MN2 drains, MP2 drains, the met3 link between them, CF's bottom plate, CN's top plate
strip_bar [xs $xmn2 10 $p [range 1 9 2]] [half $yn 1]
strip_bar [xs $xmp2 24 $p [range 1 23 2]] [half_sorted $yp -1]
rect metal2 27.4 [expr {$yp - 3.63}] 30.1 [expr {$yp - 1.87}]
foreach x {17.25 18.2} { via_column via2 $x [half $yn 1]; via_column via2 $x [half $yp -1] }
via_column via2 28.9 [half $yp -1]
rect metal3 16.9 [expr {$yn + 1.8}] 18.7 [expr {$yp - 1.8}]
rect metal3 28.6 [expr {$yp - 3.7}] 30.3 [expr {$yp - 1.8}]
via via3 17.8 [expr {$yn + 2.75}] 0.16 x y
rect metal4 17.3 21.0 18.3 [expr {$yn + 3.0}]

# MP1: dummies to the VDD ring, gate bars joined on the left in met2, VGP down the left edge
dummy_tie [gx $xmp1 27 $p 0] [sx $xmp1 27 $p 0] $yp -1 5.205 5.715 5.0
dummy_tie [gx $xmp1 27 $p 26] [sx $xmp1 27 $p 27] $yp -1 5.205 5.715 5.0
rect metal1 0.43 [expr {$yp + 5.205}] [expr {[gx $xmp1 27 $p 25] + 0.145}] [expr {$yp + 5.435}]
rect metal1 [expr {[gx $xmp1 27 $p 2] - 0.145}] [expr {$yp - 5.435}] [expr {[gx $xmp1 27 $p 24] + 0.145}] [expr {$yp - 5.205}]
via via1 0.6 [expr {$yp + 5.32}] 0.13 x x
via via1 [gx $xmp1 27 $p 2] [expr {$yp - 5.32}] 0.13 x x
rect metal2 0.43 [expr {$yp - 5.45}] [expr {[gx $xmp1 27 $p 2] + 0.17}] [expr {$yp - 5.19}]
rect metal2 0.45 0 0.75 [expr {$yp + 5.45}]

# MP1 sources (INP) to the pin, MP1 drains (p1) to MP2 sources
strip_bar [xs $xmp1 27 $p [range 1 25 2]] [half_sorted $yp -1]
foreach x [xs $xmp1 27 $p {2 4}] { via_column via2 $x [half $yp -1] }
rect metal3 0 [expr {$yp - 3.7}] 4.0 [expr {$yp - 1.8}]
strip_bar [concat [xs $xmp1 27 $p [range 2 26 2]] [xs $xmp2 24 $p [range 0 24 2]]] [half $yp 1]

# MP2: gate bars joined on the right, VCP down in met2 past MN2 to the bottom edge
rect metal1 [expr {[gx $xmp2 24 $p 1] - 0.145}] [expr {$yp + 5.205}] [expr {$xmp2 + 6.26}] [expr {$yp + 5.435}]
rect metal1 [expr {[gx $xmp2 24 $p 0] - 0.145}] [expr {$yp - 5.435}] [expr {$xmp2 + 6.26}] [expr {$yp - 5.205}]
rect metal1 [expr {$xmp2 + 6.03}] [expr {$yp - 5.435}] [expr {$xmp2 + 6.26}] [expr {$yp + 5.435}]
via via1 [expr {$xmp2 + 6.145}] [expr {$yp - 5.32}] 0.13 x x
rect metal2 26.0 [expr {$yp - 5.45}] [expr {$xmp2 + 6.315}] [expr {$yp - 5.19}]
rect metal2 26.0 0 26.3 [expr {$yp - 5.19}]

# unit strips: centres and head heights
set pitch_unit 1.89
proc unit_x {i} { global xunits pitch_unit; expr {$xunits - 6.615 + $i * $pitch_unit} }
set top_heads [list [expr {$yunits + 1.8}] [expr {$yunits + 2.45}] [expr {$yunits + 3.1}]]
set bottom_heads [list [expr {$yunits - 3.1}] [expr {$yunits - 2.45}] [expr {$yunits - 1.8}]]

# dummy strips: both heads on the guard ring (VSS), so LVS drops them
foreach i {0 7} {
    set x [unit_x $i]
    rect metal1 [expr {$x - 0.655}] [expr {$yunits - 4.24}] [expr {$x + 0.655}] [expr {$yunits + 3.53}]
}

# RL1, RL2: tops to CF's bottom plate (OUTD), bottoms to VMID
foreach i {1 2} {
    foreach dx {-0.3 0.3} {
        set x [expr {[unit_x $i] + $dx}]
        via_column via1 $x $top_heads
        via_column via2 $x $top_heads
        via_column via1 $x $bottom_heads
    }
}
rect metal2 [expr {[unit_x 1] - 0.5}] [expr {$yunits + 1.64}] [expr {[unit_x 2] + 0.5}] [expr {$yunits + 3.26}]
rect metal3 [expr {[unit_x 1] - 0.55}] [expr {$yunits + 1.6}] [expr {[unit_x 2] + 0.55}] 28.2
rect metal2 [expr {[unit_x 1] - 0.5}] [expr {$yunits - 3.26}] [expr {[unit_x 2] + 0.5}] [expr {$yunits - 1.64}]
rect metal2 32.5 0 33.5 [expr {$yunits - 1.64}]

# RF1 to RF4: tops to MF's source (sf), bottoms to the INN wire
foreach i {3 4 5 6} {
    foreach dx {-0.3 0.3} {
        set x [expr {[unit_x $i] + $dx}]
        via_column via1 $x $top_heads
        via_column via1 $x $bottom_heads
        via_column via2 $x $bottom_heads
    }
}
rect metal2 [expr {[unit_x 3] - 0.5}] [expr {$yunits + 1.64}] 49.0 [expr {$yunits + 3.26}]
rect metal2 [expr {[unit_x 3] - 0.5}] [expr {$yunits - 3.26}] [expr {[unit_x 6] + 0.5}] [expr {$yunits - 1.64}]
rect metal3 21.6 [expr {$yunits - 3.3}] [expr {[unit_x 6] + 0.55}] [expr {$yunits - 1.6}]

# unit row and MF guard rings to VSS
rect metal1 29.8 2.0 30.6 [expr {$yunits - 4.01}]
rect metal1 45.3 [expr {$yunits - 4.24}] 46.9 [expr {$yunits - 4.01}]
rect metal1 46.6 [expr {$yunits - 4.24}] 46.9 [expr {$yunits - 2.17}]

# MF: four live fingers of w=3 l=0.5 like its bias replica, a dummy finger at each end
set q 0.79
foreach side {-1 1} {
    foreach {j i} {0 0 5 6} {
        set xg_dummy [gx $xmf 6 $q $j]
        set xs_dummy [sx $xmf 6 $q $i]
        set y_pad [expr {$yunits + $side * 1.66}]
        set y_ring [expr {$yunits + $side * 2.17}]
        set y_end [expr {$yunits + $side * 1.5}]
        rect metal1 [expr {min($xg_dummy - 0.23, $xs_dummy - 0.115)}] [expr {min($y_pad, $y_ring)}] \
            [expr {max($xg_dummy + 0.23, $xs_dummy + 0.115)}] [expr {max($y_pad, $y_ring)}]
        rect metal1 [expr {$xs_dummy - 0.115}] [expr {min($y_end, $y_pad)}] [expr {$xs_dummy + 0.115}] [expr {max($y_end, $y_pad)}]
    }
    rect metal1 [expr {[gx $xmf 6 $q 1] - 0.23}] [expr {$yunits + $side * 1.66}] [expr {[gx $xmf 6 $q 4] + 0.23}] [expr {$yunits + $side * 1.89}]
}
set sf_ys [list [expr {$yunits + 0.5}] [expr {$yunits + 1.0}]]
set vdd_ys [list [expr {$yunits - 1.0}] [expr {$yunits - 0.5}]]
strip_bar [xs $xmf 6 $q {1 3 5}] $sf_ys
strip_bar [xs $xmf 6 $q {2 4}] $vdd_ys
rect metal2 48.49 [expr {$yunits + 0.37}] 49.0 [expr {$yunits + 3.26}]
rect metal2 [sx $xmf 6 $q 4] [expr {$yunits - 1.13}] 54.5 [expr {$yunits - 0.37}]
via via1 54.3 [expr {$yunits - 0.75}]

# gf: MF's gate up to CF's top plate, down to RBF and the disable switch
set xg 49.7
set yg [expr {$yunits - 1.775}]
via via1 $xg $yg 0.13 x x
via via2 $xg $yg 0.14 y x
via via3 $xg $yg 0.16 x y
rect metal4 [expr {$xg - 0.4}] [expr {$yg - 0.21}] [expr {$xg + 0.4}] 28.8
rect metal3 46.6 [expr {$yg - 0.21}] [expr {$xg + 0.2}] [expr {$yg + 0.21}]
rect metal3 46.6 4.6 47.0 [expr {$yg + 0.21}]

# RBF: gf end on the right, VBF end on the left, both reached on li
foreach {x net} [list [expr {$xrbf + 2.905}] gf [expr {$xrbf - 2.905}] vbf] {
    rect mcon [expr {$x - 0.175}] [expr {$yrbf - 6.3}] [expr {$x + 0.175}] [expr {$yrbf - 4.5}]
    via via1 $x [expr {$yrbf - 5.4}]
}
rect metal2 [expr {$xrbf + 2.735}] 4.77 47.0 5.03
via via2 46.8 4.9 0.14 x y
rect metal2 [expr {$xrbf - 3.075}] 0 [expr {$xrbf - 2.735}] [expr {$yrbf - 5.27}]
rect metal1 38.0 1.9 41.0 [expr {$yrbf - 6.95}]

# feedback disable: XMIN/XMIP make fbenb, XMS pulls gf to VSS
proc small_source {cx cy ring_y} {
    rect metal1 [expr {$cx - 0.705}] [expr {$cy - 0.13}] [expr {$cx - 0.105}] [expr {$cy + 0.13}]
    rect metal1 [expr {$cx - 0.705}] [expr {min($cy, $ring_y)}] [expr {$cx - 0.475}] [expr {max($cy, $ring_y)}]
}
proc small_drain {cx cy} {
    rect metal1 [expr {$cx + 0.105}] [expr {$cy - 0.13}] [expr {$cx + 0.75}] [expr {$cy + 0.13}]
    via via1 [expr {$cx + 0.62}] $cy
}
small_source 45.2 8.0 6.6
rect metal1 45.055 7.04 45.345 7.34
small_drain 45.2 8.0
via via1 45.2 8.775 0.13 x x
rect metal2 45.53 7.87 47.0 8.13
via via2 46.8 8.0 0.14 x y
rect metal1 44.5 1.9 45.0 6.83

small_source 48.5 8.0 6.6
rect metal1 48.355 8.66 48.645 8.96
small_drain 48.5 8.0
via via1 48.5 7.225 0.13 x x
rect metal2 48.95 7.87 49.29 8.9
rect metal1 48.9 1.9 49.2 6.83

small_source 51.8 8.5 10.445
rect metal1 51.655 9.705 51.945 10.0
small_drain 51.8 8.5
via via1 51.8 7.18 0.13 x x
rect metal2 52.25 8.37 52.59 8.9
rect metal1 52.4 10.215 53.9 10.445

rect metal2 45.03 8.6 52.59 8.9
rect metal2 48.33 7.05 51.97 7.35
rect metal2 49.85 0 50.15 7.35

# ports
pin INN metal3 0 [expr {$yn + 1.85}] 1.0 [expr {$yn + 3.65}]
pin INP metal3 0 [expr {$yp - 3.65}] 1.0 [expr {$yp - 1.85}]
pin OUTD metal3 [expr {$xcf + 11.93}] 38.0 $width 40.0
pin VGP metal2 0.45 0 0.75 1.0
pin VGN metal2 1.23 0 1.57 1.0
pin VCN metal2 22.2 0 22.5 1.0
pin VCP metal2 26.0 0 26.3 1.0
pin VMID metal2 32.5 0 33.5 1.0
pin VBF metal2 [expr {$xrbf - 3.075}] 0 [expr {$xrbf - 2.735}] 1.0
pin FBEN metal2 49.85 0 50.15 1.0
pin VDD metal1 0 48.0 $width $height
pin VSS metal1 0 0 $width 2.0

gds write $gds_out
