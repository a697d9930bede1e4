# lintu_cg: complementary common-gate stage, feedback transistor, load and feedback capacitors, low-gain switches

# via arrays and bars
proc via_column {type x ys {lo y} {hi x}} {
    foreach y $ys {
        if {$type eq "via1"} { via via1 $x $y 0.13 $lo $hi } else { via $type $x $y 0.14 $lo xy }
    }
}

# via1 on every listed strip at every listed height, joined by a met2 bar
proc strip_bar {xs ys} {
    foreach x $xs { via_column via1 $x $ys }
    set xs [lsort -real $xs]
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

# a pad row piece: met1 over the gate pads from x1 to x2 (side +1 top, -1 bottom), pads at pad_in..pad_out
proc pad_bar {x1 x2 cy side pad_in pad_out} {
    rect metal1 $x1 [expr {min($cy + $side * $pad_in, $cy + $side * $pad_out)}] \
        $x2 [expr {max($cy + $side * $pad_in, $cy + $side * $pad_out)}]
}

load lintu_cg -silent

# devices
set dev(mn1) [device sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 22 guard 1 viagb 100 viagt 100]
set dev(mn2) [device sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 10 guard 1 viagb 100]
set dev(mp1) [device sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 27 guard 1 viagb 100 viagt 100]
set dev(mp2) [device sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 24 guard 1 viagt 100]
set dev(mf) [device sky130_fd_pr__nfet_01v8_lvt w 3 l 0.5 nf 6 guard 1 viagb 100 viagt 100]
set dev(ms) [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1 viagb 100]
set dev(min) [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1 viagb 100]
set dev(mip) [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 1 viagt 100]
set dev(units) [device sky130_fd_pr__res_high_po_1p41 l 2.96 nx 14 guard 1 viagb 100]
# RBF snakes in eight segments; 6.825 um each extracts as 52.05 um, since the bends count short
set dev(rbf) [device sky130_fd_pr__res_high_po_0p35 l 6.825 nx 8 snake 1 guard 1 viagb 100]
set dev(cf) [device sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set dev(cn) [device sky130_fd_pr__cap_mim_m3_1 w 19 l 19]
set dev(cnp) [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.35 nf 4 guard 1]
set dev(cpn) [device sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 2 guard 1]
set dev(msh) [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 16 guard 1]
set dev(ms2) [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 1 viagt 100]
set dev(nlg) [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1]
set dev(plg) [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 1 viagt 100]

load lintu_cg -silent

# floorplan
set width 66.34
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
set yunits 23.0
set pitch_unit 1.89
set nunits 14
set xunits [expr {30.985 + ($nunits - 1) / 2.0 * $pitch_unit}]
set xmf 60.79
set xrbf 51.195
set yrbf 7.045
set xms 56.54
set xmin 59.84
set xmip 63.14
set xstrap 65.14
set xgf 58.14
set xcnp 23.0
set ycnp 28.9
set xcp 27.3
set ycpn 26.5
set ycpo 32.9
set xlgn 24.2
set xlgp 27.45
set ylg1 6.5
set ylg2 14.0
set ycno 21.0
set ymsh 14.0
set xms2 56.6
set yms2 16.0
set xvdd 28.8
set xvcp 29.15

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

# RL1, RL2, RS1 to RS5 and RF1 to RF4 as one row of identical vertical unit strips, a dummy strip at each
# end and one between RS and RF
proc unit_x {i} { global xunits pitch_unit nunits; expr {$xunits + ($i - ($nunits - 1) / 2.0) * $pitch_unit} }
place $dev(units) XUNITS $xunits $yunits
place $dev(mf) XMF $xmf $yunits
place $dev(rbf) XRBF $xrbf $yrbf
place $dev(ms) XMS $xms 8.0
place $dev(min) XMIN $xmin 8.0
place $dev(mip) XMIP $xmip 8.5

# low-gain mode: the cascode passes in a column between MN2 and the unit row, under MP2, the
# inverters below them, RL's shunt under RS and MF's pull-down beside RBF
place $dev(cnp) XMCNP $xcnp $ycnp
place $dev(cpn) XMCPN $xcp $ycpn
place $dev(plg) XMCPO $xcp $ycpo
place $dev(nlg) XMCNO $xlgn $ycno
place $dev(nlg) XMLN $xlgn $ylg1
place $dev(plg) XMLP $xlgp $ylg1
place $dev(nlg) XMLQ $xlgn $ylg2
place $dev(plg) XMLR $xlgp $ylg2
set xmsh [unit_x 5]
place $dev(msh) XMSH $xmsh $ymsh
place $dev(ms2) XMS2 $xms2 $yms2

# supply bars and straps
rect metal1 0 0 $width 2.0
rect metal1 0 48.0 $width $height
rect metal1 0.1 0 0.9 23.33
rect metal1 0.1 23.1 1.3 23.33
rect metal1 12.8 23.1 13.9 23.33
rect metal1 $xstrap 9.5 [expr {$xstrap + 1.0}] 48.0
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

# MN1 drains to MN2 sources: n1a on MN1's drain strips 7, 9, 13 and 15 (8 fingers about the centre)
# and MN2's source strips 6 and 8, n1b on the rest and the dummies' inner strips
strip_bar [concat [xs $xmn1 22 $p {7 9 13 15}] [xs $xmn2 10 $p {6 8}]] [list [expr {$yn - 2.5}] [expr {$yn - 2.0}] [expr {$yn - 1.5}]]
strip_bar [concat [xs $xmn1 22 $p {1 3 5 11 17 19 21}] [xs $xmn2 10 $p {0 2 4 10}]] [list [expr {$yn - 4.5}] [expr {$yn - 4.0}] [expr {$yn - 3.5}]]

# MN1 sources (INN) up to the INN wire
strip_bar [xs $xmn1 22 $p [range 2 20 2]] [half $yn 1]
foreach x [xs $xmn1 22 $p {3 5 7}] { via_column via2 $x [half $yn 1] }
rect metal3 0 [expr {$yn + 1.8}] 6.0 [expr {$yn + 3.7}]
rect metal3 3.0 22.0 6.0 [expr {$yn + 3.7}]

# MN2 gates: fingers 5 to 8 (A) on VCN, 0 to 4 and 9 (B) on vcns. The top ring carries no met1, so
# that B's top pads leave upwards to the corridor under MP2.
# B: bottom pads 0, 2, 4 and top pads 1, 3 joined down the left side inside the ring
pad_bar [expr {$xmn2 - 3.1}] [expr {[gx $xmn2 10 $p 4] + 0.145}] $yn -1 5.16 5.39
pad_bar [expr {$xmn2 - 3.1}] [expr {[gx $xmn2 10 $p 3] + 0.145}] $yn 1 5.16 5.39
rect metal1 [expr {$xmn2 - 3.1}] [expr {$yn - 5.39}] [expr {$xmn2 - 2.8}] [expr {$yn + 5.39}]
# B: pads 1 and 9 up to the corridor, and vcns along it from the pass
foreach j {1 9} {
    rect metal1 [expr {[gx $xmn2 10 $p $j] - 0.145}] [expr {$yn + 5.16}] [expr {[gx $xmn2 10 $p $j] + 0.145}] 35.35
}
rect metal1 [expr {[gx $xmn2 10 $p 1] - 0.145}] 35.05 20.3 35.35
# A: bottom pads 6, 8 into the right side, top pads 5, 7 over pad 9 in met2
pad_bar [expr {[gx $xmn2 10 $p 6] - 0.145}] [expr {$xmn2 + 2.9}] $yn -1 5.16 5.39
pad_bar [expr {[gx $xmn2 10 $p 5] - 0.145}] [expr {[gx $xmn2 10 $p 7] + 0.145}] $yn 1 5.16 5.39
rect metal1 [expr {$xmn2 + 2.67}] [expr {$yn - 5.39}] [expr {$xmn2 + 2.9}] [expr {$yn + 5.405}]
via via1 [gx $xmn2 10 $p 7] [expr {$yn + 5.275}] 0.13 x x
via via1 [expr {$xmn2 + 2.785}] [expr {$yn + 5.275}] 0.13 x x
rect metal2 [expr {[gx $xmn2 10 $p 7] - 0.17}] [expr {$yn + 5.145}] [expr {$xmn2 + 2.955}] [expr {$yn + 5.405}]
# A: out of the right side to VCN
rect metal1 [expr {$xmn2 + 2.67}] [expr {$yn - 0.13}] 20.4 [expr {$yn + 0.13}]
via via1 20.25 $yn

# OUTD: MN2 drains, MP2 drains, the met3 link between them, CF's bottom plate, CN's top plate
strip_bar [xs $xmn2 10 $p [range 1 9 2]] [half $yn 1]
strip_bar [xs $xmp2 24 $p [range 1 23 2]] [half_sorted $yp -1]
foreach x {17.25 18.2} { via_column via2 $x [half $yn 1]; via_column via2 $x [half $yp -1] }
via_column via2 27.1 [half $yp -1]
rect metal3 16.9 [expr {$yn + 1.8}] 18.7 [expr {$yp - 1.8}]
rect metal3 26.8 [expr {$yp - 3.7}] 30.3 [expr {$yp - 1.8}]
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

# MP1 sources (INP) to the pin
strip_bar [xs $xmp1 27 $p [range 1 25 2]] [half_sorted $yp -1]
foreach x [xs $xmp1 27 $p {2 4}] { via_column via2 $x [half $yp -1] }
rect metal3 0 [expr {$yp - 3.7}] 4.0 [expr {$yp - 1.8}]

# MP1 drains to MP2 sources: p1a on MP1's drain strips 8, 10, 14, 16 and 20 (A's centroid within a
# tenth of a finger of MP1's) and MP2's source strips 14 to 22, p1b on the rest
strip_bar [concat [xs $xmp1 27 $p {8 10 14 16 20}] [xs $xmp2 24 $p {14 16 18 20 22}]] [list [expr {$yp + 1.0}] [expr {$yp + 1.5}] [expr {$yp + 2.0}]]
strip_bar [concat [xs $xmp1 27 $p {2 4 6 12 18 22 24 26}] [xs $xmp2 24 $p {0 2 4 6 8 10 12 24}]] [list [expr {$yp + 3.5}] [expr {$yp + 4.0}] [expr {$yp + 4.5}]]

# MP2 gates: fingers 13 to 22 (A) on VCP, 0 to 12 and 23 (B) on vcps
# B: bottom pads 0 to 12 and top pads 1 to 11 joined down the left side inside the ring
pad_bar [expr {$xmp2 - 6.46}] [expr {[gx $xmp2 24 $p 12] + 0.145}] $yp -1 5.205 5.435
pad_bar [expr {$xmp2 - 6.46}] [expr {[gx $xmp2 24 $p 11] + 0.145}] $yp 1 5.205 5.435
rect metal1 [expr {$xmp2 - 6.46}] [expr {$yp - 5.435}] [expr {$xmp2 - 6.16}] [expr {$yp + 5.435}]
# B: top pad 23 down the right side, both halves down to the corridor and vcps along it
pad_bar [expr {[gx $xmp2 24 $p 23] - 0.145}] [expr {$xmp2 + 6.26}] $yp 1 5.205 5.435
rect metal1 [expr {$xmp2 + 6.03}] 35.6 [expr {$xmp2 + 6.26}] [expr {$yp + 5.435}]
rect metal1 [expr {[gx $xmp2 24 $p 12] - 0.15}] 35.6 [expr {[gx $xmp2 24 $p 12] + 0.145}] [expr {$yp - 5.205}]
rect metal1 [expr {[gx $xmp2 24 $p 12] - 0.15}] 35.6 [expr {$xmp2 + 6.26}] 35.9
# A: bottom pads 14 to 22 and top pads 13 to 21 out to VCP on the right in met2, the top over pad 23
pad_bar [expr {[gx $xmp2 24 $p 14] - 0.145}] [expr {[gx $xmp2 24 $p 22] + 0.145}] $yp -1 5.205 5.435
pad_bar [expr {[gx $xmp2 24 $p 13] - 0.145}] [expr {[gx $xmp2 24 $p 21] + 0.145}] $yp 1 5.205 5.435
via via1 [gx $xmp2 24 $p 22] [expr {$yp - 5.32}] 0.13 x x
via via1 [gx $xmp2 24 $p 21] [expr {$yp + 5.32}] 0.13 x x
rect metal2 [expr {[gx $xmp2 24 $p 22] - 0.17}] [expr {$yp - 5.45}] [expr {$xvcp + 0.15}] [expr {$yp - 5.19}]
rect metal2 [expr {[gx $xmp2 24 $p 21] - 0.17}] [expr {$yp + 5.19}] [expr {$xvcp + 0.15}] [expr {$yp + 5.45}]

# VCP from the pin along the right of the switch column to MP2, VDD down beside it. The pMOS in the
# column take VDD from this met1 line, since LVS counts a source fed only through the well as open.
rect metal2 26.0 0 26.3 2.6
rect metal2 26.0 2.3 [expr {$xvcp + 0.15}] 2.6
rect metal2 [expr {$xvcp - 0.15}] 2.3 [expr {$xvcp + 0.15}] [expr {$yp + 5.45}]
rect metal1 [expr {$xvdd - 0.15}] [expr {$ylg1 - 0.13}] [expr {$xvdd + 0.15}] 48.0

# VCN from the pin under the pass to MN2's right side
rect metal2 22.2 0 22.5 22.75
rect metal2 20.1 22.45 22.5 22.75
rect metal2 20.1 22.45 20.4 [expr {$yn + 0.13}]

# XMCNP: VCN on strips 1 and 3, vcns on 0, 2 and 4 (bars at the top for MN2, at the bottom for
# XMCNO), gates on lgi from the bottom pads. Its well joins MP2's across the corridor.
set q 0.64
rect nwell [expr {$xcnp - 2.115}] 30.7 28.605 36.1
strip_bar [xs $xcnp 4 $q {1 3}] [list [expr {$ycnp - 0.5}] $ycnp]
rect metal2 20.1 [expr {$ycnp - 0.63}] [sx $xcnp 4 $q 1] [expr {$ycnp + 0.13}]
strip_bar [xs $xcnp 4 $q {0 2 4}] [list [expr {$ycnp + 3.6}] [expr {$ycnp + 4.1}]]
strip_bar [xs $xcnp 4 $q {0 2 4}] [list [expr {$ycnp - 4.4}] [expr {$ycnp - 3.9}]]
rect metal2 [sx $xcnp 4 $q 4] [expr {$ycnp - 4.53}] [expr {$xlgn + 0.77}] [expr {$ycnp - 3.77}]
rect metal2 20.0 [expr {$ycnp + 3.47}] [expr {$xcnp - 1.28}] [expr {$ycnp + 4.23}]
via via1 20.15 [expr {$ycnp + 3.85}]
rect metal1 20.0 [expr {$ycnp + 3.7}] 20.3 35.35
rect metal1 [expr {$xcnp - 1.115}] [expr {$ycnp - 5.435}] 26.3 [expr {$ycnp - 5.205}]
rect metal1 [expr {$xcnp - 1.115}] [expr {$ycnp + 5.205}] [expr {$xcnp + 1.115}] [expr {$ycnp + 5.435}]

# XMCPN: VCP on the middle strip, vcps on the outer two, gates on lgb joined down the left side
strip_bar [list [sx $xcp 2 $p 1]] [list [expr {$ycpn - 1.5}]]
rect metal2 [sx $xcp 2 $p 1] [expr {$ycpn - 1.63}] [expr {$xvcp + 0.15}] [expr {$ycpn - 1.37}]
strip_bar [xs $xcp 2 $p {0 2}] [list [expr {$ycpn + 1.5}]]
pad_bar [expr {$xcp - 1.1}] [expr {[gx $xcp 2 $p 0] + 0.145}] $ycpn -1 2.16 2.39
pad_bar [expr {$xcp - 1.1}] [expr {[gx $xcp 2 $p 1] + 0.145}] $ycpn 1 2.16 2.39
rect metal1 [expr {$xcp - 1.1}] [expr {$ycpn - 2.39}] [expr {$xcp - 0.8}] [expr {$ycpn + 2.39}]
via via1 [gx $xcp 2 $p 0] [expr {$ycpn - 2.275}] 0.13 x x

# XMCPO: vcps on the left strip up to the corridor, VDD on the right strip, gate down to XMCPN's
via via1 [expr {$xcp - 0.22}] $ycpo
rect metal2 [expr {$xcp - 0.37}] [expr {$ycpn + 1.37}] [expr {$xcp - 0.07}] 35.75
via via1 [expr {$xcp - 0.22}] 35.75
rect metal1 [expr {$xcp + 0.105}] [expr {$ycpo - 0.13}] [expr {$xvdd + 0.15}] [expr {$ycpo + 0.13}]
rect metal1 [expr {$xcp + 0.7}] [expr {$ycpo + 1.715}] [expr {$xvdd + 0.15}] [expr {$ycpo + 1.945}]
rect metal1 [expr {$xcp - 0.145}] [expr {$ycpn + 2.16}] [expr {$xcp + 0.145}] [expr {$ycpo - 1.205}]

# a w=1 nMOS or w=2 pMOS strip out sideways in met1 to a line at x_line
proc small_out {cx cy x_line} {
    set side [expr {$x_line < $cx ? -1 : 1}]
    set strip [expr {$cx + $side * 0.105}]
    rect metal1 [expr {min($strip, $x_line)}] [expr {$cy - 0.13}] [expr {max($strip, $x_line)}] [expr {$cy + 0.13}]
}

# the pads that no wire reaches, grown to met1's minimum area
proc pad_grow {cx cy side pad_in pad_out} { pad_bar [expr {$cx - 0.145}] [expr {$cx + 0.145}] $cy $side $pad_in $pad_out }
foreach y [list $ylg1 $ylg2] { pad_grow $xlgn $y 1 0.66 0.955; pad_grow $xlgp $y 1 1.205 1.5 }
pad_grow $xlgn $ycno -1 0.66 0.955
pad_grow $xcp $ycpo 1 1.205 1.5

# inverters LG to lgb (XMLN, XMLP) and lgb to lgi (XMLQ, XMLR); VSS line on the left, VDD on the right
rect metal1 22.65 2.0 22.95 [expr {$ycno + 0.13}]
foreach y [list $ylg1 $ylg2 $ycno] { small_out $xlgn $y 22.65 }
foreach y [list $ylg1 $ylg2] {
    small_out $xlgp $y [expr {$xvdd + 0.15}]
    rect metal1 [expr {$xlgp + 0.7}] [expr {$y + 1.715}] [expr {$xvdd + 0.15}] [expr {$y + 1.945}]
}
# LG: pin up to XMLN's bottom pad, across to XMLP's
rect metal2 [expr {$xlgn - 0.15}] 0 [expr {$xlgn + 0.15}] [expr {$ylg1 - 0.775}]
via via1 $xlgn [expr {$ylg1 - 0.775}] 0.13 x x
rect metal1 [expr {$xlgn - 0.145}] [expr {$ylg1 - 1.7}] [expr {$xlgn + 0.145}] [expr {$ylg1 - 0.66}]
rect metal1 [expr {$xlgn - 0.145}] [expr {$ylg1 - 1.7}] [expr {$xlgp + 0.145}] [expr {$ylg1 - 1.47}]
rect metal1 [expr {$xlgp - 0.145}] [expr {$ylg1 - 1.7}] [expr {$xlgp + 0.145}] [expr {$ylg1 - 1.205}]
# lgb: first drains, up in met2 to the second inverter's gates and XMCPN's bottom pad
set xlgb 25.55
rect metal1 [expr {$xlgn + 0.105}] [expr {$ylg1 - 0.13}] [expr {$xlgp - 0.105}] [expr {$ylg1 + 0.13}]
via via1 $xlgb $ylg1
rect metal2 [expr {$xlgb - 0.15}] [expr {$ylg1 - 0.13}] [expr {$xlgb + 0.15}] [expr {$ycpn - 2.145}]
rect metal2 [expr {$xlgb - 0.15}] [expr {$ycpn - 2.405}] [expr {[gx $xcp 2 $p 0] + 0.17}] [expr {$ycpn - 2.145}]
via via1 $xlgb [expr {$ylg2 - 1.05}]
rect metal1 [expr {$xlgb - 0.13}] [expr {$ylg2 - 1.435}] [expr {$xlgb + 0.13}] [expr {$ylg2 - 0.66}]
rect metal1 [expr {$xlgn - 0.145}] [expr {$ylg2 - 0.89}] [expr {$xlgb + 0.13}] [expr {$ylg2 - 0.66}]
rect metal1 [expr {$xlgb - 0.13}] [expr {$ylg2 - 1.435}] [expr {$xlgp + 0.145}] [expr {$ylg2 - 1.205}]
# lgi: second drains, up to XMCNO's top pad and XMCNP's bottom pads, out in met3 to XMSH and XMS2
set xlgi 26.15
rect metal1 [expr {$xlgn + 0.105}] [expr {$ylg2 - 0.13}] [expr {$xlgp - 0.105}] [expr {$ylg2 + 0.13}]
rect metal1 [expr {$xlgi - 0.15}] [expr {$ylg2 - 0.13}] [expr {$xlgi + 0.15}] [expr {$ycnp - 5.205}]
rect metal1 [expr {$xlgn - 0.145}] [expr {$ycno + 0.66}] [expr {$xlgi + 0.15}] [expr {$ycno + 0.89}]
via via1 $xlgi 18.0
via via2 $xlgi 18.0 0.14 y xy
rect metal3 [expr {$xlgi - 0.2}] 17.8 [expr {$xms2 + 0.2}] 18.2

# XMCNO: vcns from XMCNP's bottom bar
rect metal1 [expr {$xlgn + 0.105}] [expr {$ycno - 0.13}] [expr {$xlgn + 0.75}] [expr {$ycno + 0.13}]
via via1 [expr {$xlgn + 0.62}] $ycno
rect metal2 [expr {$xlgn + 0.47}] [expr {$ycno - 0.13}] [expr {$xlgn + 0.77}] [expr {$ycnp - 3.9}]

# unit strips: head heights
set top_heads [list [expr {$yunits + 1.8}] [expr {$yunits + 2.45}] [expr {$yunits + 3.1}]]
set bottom_heads [list [expr {$yunits - 3.1}] [expr {$yunits - 2.45}] [expr {$yunits - 1.8}]]

# dummy strips: both heads on the guard ring (VSS), so LVS drops them
foreach i [list 0 8 [expr {$nunits - 1}]] {
    set x [unit_x $i]
    rect metal1 [expr {$x - 0.655}] [expr {$yunits - 4.24}] [expr {$x + 0.655}] [expr {$yunits + 3.53}]
}

# RL1, RL2: tops to CF's bottom plate (OUTD), bottoms to VMID
# RS1 to RS5: tops on RL's top bar, bottoms to XMSH (rs)
foreach i [range 1 7] {
    foreach dx {-0.3 0.3} {
        set x [expr {[unit_x $i] + $dx}]
        via_column via1 $x $top_heads
        if {$i <= 2} { via_column via2 $x $top_heads }
        via_column via1 $x $bottom_heads
    }
}
rect metal2 [expr {[unit_x 1] - 0.5}] [expr {$yunits + 1.64}] [expr {[unit_x 7] + 0.5}] [expr {$yunits + 3.26}]
rect metal3 [expr {[unit_x 1] - 0.55}] [expr {$yunits + 1.6}] [expr {[unit_x 2] + 0.55}] 28.2
rect metal2 [expr {[unit_x 1] - 0.5}] [expr {$yunits - 3.26}] [expr {[unit_x 2] + 0.5}] [expr {$yunits - 1.64}]
rect metal2 32.5 0 33.5 [expr {$yunits - 1.64}]
rect metal2 [expr {[unit_x 3] - 0.5}] [expr {$yunits - 3.26}] [expr {[unit_x 7] + 0.5}] [expr {$yunits - 1.64}]

# RF1 to RF4: tops to MF's source (sf), bottoms to the INN wire
foreach i [range 9 12] {
    foreach dx {-0.3 0.3} {
        set x [expr {[unit_x $i] + $dx}]
        via_column via1 $x $top_heads
        via_column via1 $x $bottom_heads
        via_column via2 $x $bottom_heads
    }
}
rect metal2 [expr {[unit_x 9] - 0.5}] [expr {$yunits + 1.64}] 60.34 [expr {$yunits + 3.26}]
rect metal2 [expr {[unit_x 9] - 0.5}] [expr {$yunits - 3.26}] [expr {[unit_x 12] + 0.5}] [expr {$yunits - 1.64}]
rect metal3 21.6 [expr {$yunits - 3.3}] [expr {[unit_x 12] + 0.55}] [expr {$yunits - 1.6}]

# unit row and MF guard rings to VSS
rect metal1 29.8 2.0 30.6 [expr {$yunits - 4.01}]
rect metal1 56.64 [expr {$yunits - 4.24}] 58.24 [expr {$yunits - 4.01}]
rect metal1 57.94 [expr {$yunits - 4.24}] 58.24 [expr {$yunits - 2.17}]

# XMSH: rs on the odd strips up to RS's bottom bar, VMID on the even strips to the VMID wire, gates on
# lgi joined down the left side inside the ring. rs takes the inner strips, the smaller junction,
# because in high gain it hangs on OUTD through RS.
set g16 [list $xmsh 16 $p]
pad_bar [expr {$xmsh - 4.82}] [expr {[gx {*}$g16 14] + 0.145}] $ymsh -1 2.66 2.89
pad_bar [expr {$xmsh - 4.82}] [expr {[gx {*}$g16 15] + 0.145}] $ymsh 1 2.66 2.89
rect metal1 [expr {$xmsh - 4.5}] [expr {$ymsh - 2.89}] [expr {$xmsh - 4.2}] [expr {$ymsh + 2.89}]
strip_bar [xs {*}$g16 [range 1 15 2]] [list [expr {$ymsh + 1.5}] [expr {$ymsh + 2.0}]]
strip_bar [xs {*}$g16 [range 0 16 2]] [list [expr {$ymsh - 2.0}] [expr {$ymsh - 1.5}]]
rect metal2 [expr {$xmsh - 0.2}] [expr {$ymsh + 1.37}] [expr {$xmsh + 0.2}] [expr {$yunits - 2.45}]
rect metal2 32.5 [expr {$ymsh - 2.13}] [expr {$xmsh - 3.67}] [expr {$ymsh - 1.37}]
via via1 [expr {$xmsh - 4.67}] [expr {$ymsh + 2.775}] 0.13 x x
rect metal2 [expr {$xmsh - 4.82}] [expr {$ymsh + 2.645}] [expr {$xmsh - 4.52}] 18.13
via via2 [expr {$xmsh - 4.67}] 18.0 0.14 y xy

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
rect metal2 59.83 [expr {$yunits + 0.37}] 60.34 [expr {$yunits + 3.26}]
rect metal2 [sx $xmf 6 $q 4] [expr {$yunits - 1.13}] [expr {$xstrap + 0.7}] [expr {$yunits - 0.37}]
via via1 [expr {$xstrap + 0.5}] [expr {$yunits - 0.75}]

# gf: MF's gate up to CF's top plate, down to RBF, the disable switch and XMS2. The met4 runs
# under the unit row's end and turns up at x = 49.7, clear of CF's bottom-plate strip (OUTD).
set xg 61.04
set yg [expr {$yunits - 1.775}]
via via1 $xg $yg 0.13 x x
via via2 $xg $yg 0.14 y x
via via3 $xg $yg 0.16 x y
rect metal4 [expr {$xg - 0.4}] [expr {$yg - 0.21}] [expr {$xg + 0.4}] 27.4
rect metal4 49.3 26.6 [expr {$xg + 0.4}] 27.4
rect metal4 49.3 26.6 50.1 28.8
rect metal3 [expr {$xgf - 0.2}] [expr {$yg - 0.21}] [expr {$xg + 0.2}] [expr {$yg + 0.21}]
rect metal3 [expr {$xgf - 0.2}] 4.6 [expr {$xgf + 0.2}] [expr {$yg + 0.21}]

# RBF: gf end on the right, VBF end on the left, both reached on li; VBF along the bottom from its pin
foreach {x net} [list [expr {$xrbf + 2.905}] gf [expr {$xrbf - 2.905}] vbf] {
    rect mcon [expr {$x - 0.175}] [expr {$yrbf - 3.045}] [expr {$x + 0.175}] [expr {$yrbf - 1.245}]
    via via1 $x [expr {$yrbf - 2.145}]
}
rect metal2 [expr {$xrbf + 2.735}] 4.77 [expr {$xgf + 0.2}] 5.03
via via2 $xgf 4.9 0.14 x y
rect metal2 36.78 0 37.12 2.55
rect metal2 36.78 2.25 [expr {$xrbf - 2.735}] 2.55
rect metal2 [expr {$xrbf - 3.075}] 2.25 [expr {$xrbf - 2.735}] [expr {$yrbf - 2.015}]
rect metal1 [expr {$xrbf - 1.855}] 1.9 [expr {$xrbf + 1.145}] [expr {$yrbf - 3.695}]

# feedback disable: XMIN/XMIP make fbenb, XMS pulls gf to VSS
proc small_source {cx cy ring_y} {
    rect metal1 [expr {$cx - 0.705}] [expr {$cy - 0.13}] [expr {$cx - 0.105}] [expr {$cy + 0.13}]
    rect metal1 [expr {$cx - 0.705}] [expr {min($cy, $ring_y)}] [expr {$cx - 0.475}] [expr {max($cy, $ring_y)}]
}
proc small_drain {cx cy} {
    rect metal1 [expr {$cx + 0.105}] [expr {$cy - 0.13}] [expr {$cx + 0.75}] [expr {$cy + 0.13}]
    via via1 [expr {$cx + 0.62}] $cy
}
small_source $xms 8.0 6.6
rect metal1 [expr {$xms - 0.145}] 7.04 [expr {$xms + 0.145}] 7.34
small_drain $xms 8.0
via via1 $xms 8.775 0.13 x x
rect metal2 [expr {$xms + 0.33}] 7.87 [expr {$xgf + 0.2}] 8.13
via via2 $xgf 8.0 0.14 x y
rect metal1 [expr {$xms - 0.7}] 1.9 [expr {$xms - 0.2}] 6.83

small_source $xmin 8.0 6.6
rect metal1 [expr {$xmin - 0.145}] 8.66 [expr {$xmin + 0.145}] 8.96
small_drain $xmin 8.0
via via1 $xmin 7.225 0.13 x x
rect metal2 [expr {$xmin + 0.45}] 7.87 [expr {$xmin + 0.79}] 8.9
rect metal1 [expr {$xmin + 0.4}] 1.9 [expr {$xmin + 0.7}] 6.83

small_source $xmip 8.5 10.445
rect metal1 [expr {$xmip - 0.145}] 9.705 [expr {$xmip + 0.145}] 10.0
small_drain $xmip 8.5
via via1 $xmip 7.18 0.13 x x
rect metal2 [expr {$xmip + 0.45}] 8.37 [expr {$xmip + 0.79}] 8.9
rect metal1 [expr {$xmip + 0.6}] 10.215 [expr {$xstrap + 0.1}] 10.445

rect metal2 [expr {$xms - 0.17}] 8.6 [expr {$xmip + 0.79}] 8.9
rect metal2 [expr {$xmin - 0.17}] 7.05 [expr {$xmip + 0.17}] 7.35
# FBEN along the bottom from its pin under RBF
rect metal2 49.85 0 50.15 1.6
rect metal2 49.85 1.3 [expr {$xmin + 1.65}] 1.6
rect metal2 [expr {$xmin + 1.35}] 1.3 [expr {$xmin + 1.65}] 7.35

# XMS2: MF's weak pull-down on lgi, gf on the right strip up to the gf wire, ring tied to the unit row's
rect metal1 [expr {$xms2 - 1.15}] [expr {$yms2 - 0.13}] [expr {$xms2 - 0.28}] [expr {$yms2 + 0.13}]
rect metal1 [expr {$xms2 - 1.15}] [expr {$yms2 - 0.13}] [expr {$xms2 - 0.9}] [expr {$yms2 + 1.11}]
rect metal1 [expr {$xms2 - 1.1}] [expr {$yms2 + 0.88}] [expr {$xms2 - 0.7}] [expr {$yunits - 4.01}]
rect metal1 [expr {$xms2 + 0.28}] [expr {$yms2 - 0.13}] [expr {$xms2 + 1.08}] [expr {$yms2 + 0.13}]
via via1 [expr {$xms2 + 0.95}] $yms2
via via2 [expr {$xms2 + 0.95}] $yms2 0.14 y xy
rect metal3 [expr {$xms2 + 0.75}] [expr {$yms2 - 0.19}] [expr {$xgf + 0.2}] [expr {$yms2 + 0.19}]
via via1 $xms2 [expr {$yms2 + 0.485}] 0.13 x x
rect metal2 [expr {$xms2 - 0.15}] [expr {$yms2 + 0.355}] [expr {$xms2 + 0.15}] 18.13
via via2 $xms2 18.0 0.14 y xy

# ports
pin INN metal3 0 [expr {$yn + 1.85}] 1.0 [expr {$yn + 3.65}]
pin INP metal3 0 [expr {$yp - 3.65}] 1.0 [expr {$yp - 1.85}]
pin OUTD metal3 [expr {$xcf + 11.93}] 38.0 $width 40.0
pin VGP metal2 0.45 0 0.75 1.0
pin VGN metal2 1.23 0 1.57 1.0
pin VCN metal2 22.2 0 22.5 1.0
pin VCP metal2 26.0 0 26.3 1.0
pin LG metal2 [expr {$xlgn - 0.15}] 0 [expr {$xlgn + 0.15}] 1.0
pin VMID metal2 32.5 0 33.5 1.0
pin VBF metal2 36.78 0 37.12 1.0
pin FBEN metal2 49.85 0 50.15 1.0
pin VDD metal1 0 48.0 $width $height
pin VSS metal1 0 0 $width 2.0

gds write $gds_out
