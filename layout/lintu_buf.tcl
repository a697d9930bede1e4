# lintu_buf: AC-coupled nMOS source follower into the mixer

load lintu_buf -silent

# via1 at every x of a list, from y0 to y1 in steps
proc via_grid {xs y0 y1 step {lo_dir y} {hi_dir x}} {
    foreach x $xs {
        for {set y $y0} {$y <= $y1 + 1e-6} {set y [expr {$y + $step}]} {
            via via1 $x $y 0.13 $lo_dir $hi_dir
        }
    }
}

# strip centres of a generated MOS: first strip x0, pitch p, strips k in ks
proc strips {x0 p ks} {
    set xs {}
    foreach k $ks { lappend xs [expr {$x0 + $p * $k}] }
    return $xs
}

# met1 to met3 at one point
proc stack {x y} {
    via via1 $x $y 0.13 y y
    via via2 $x $y 0.2 xy xy
}

set width 65
set height 60

# devices
set cap [device sky130_fd_pr__cap_mim_m3_1 w 22.35 l 22.35]
set follower [device sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 14 guard 1 viagb 100]
set sink [device sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 14 guard 1 viagb 100]
set diode [device sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 1 viagb 100]
set bypass [device sky130_fd_pr__nfet_01v8 w 20 l 2 nf 12 guard 1 viagb 100]
set decap [device sky130_fd_pr__nfet_01v8 w 5 l 2 nf 8 guard 1 viagb 100]
set clamp [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1]
set inverter_n [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1 viagb 100]
set inverter_p [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 1 viagt 100]
set switch [device sky130_fd_pr__pfet_01v8 w 8 l 0.15 nf 1 guard 1 viagt 100]
set feed [device sky130_fd_pr__res_high_po_0p35 l 20 nx 1 guard 1 viagb 100]
set upper [device sky130_fd_pr__res_high_po_0p69 l 11.06 nx 1 guard 1 viagt 100]
set lower [device sky130_fd_pr__res_high_po_0p69 l 9.69 nx 6 guard 1 viagb 100]

load lintu_buf -silent

# placement: coupling capacitor, follower over its sink, bias to the right
place $cap XCB1 12.5 20.9 h
place $cap XCB2 12.5 44.9 h
place $decap XCBB 12.5 5.6
place $feed XRGB 28 44
place $follower XMSF 35.5 50
place $sink XMSK 37.5 37
place $diode XMD 46.2 40
place $clamp XMDQ 46.2 36.5
place $bypass XCSK 45.5 15.5
place $lower XRB2 53 35.5
place $upper XRB1 59.2 35.5
place $switch XMSW 51.5 53.3
place $inverter_p XMEJ 55 56.3
place $inverter_n XMEI 59.5 55

# supply bars
pin VSS metal1 0 0 $width 2
pin VDD metal1 0 58 $width $height

# coupling capacitor: two equal squares, OUTD on both bottom plates, top plates joined
# towards the follower gate
rect metal3 0.395 32.2 24.605 33.6
pin OUTD metal3 0 31 1 35
rect metal4 21.5 12 24.2 54
rect metal4 21.5 54.55 26.85 55.6
via via3 26.5 55.1 0.2 xy xy
stack 26.5 55.1

# follower: fingers 1 to 12 live between two dummies (0 and 13) whose gate, drain and source
# are all on OUT, so every live finger sees the same neighbours. LVS drops the dummies as
# shorted and the extracted netlist keeps them. Gates alternate between top and bottom pads
# at l=0.15, so both bars are joined on met2 round the left.
set sf_x0 32.14
rect metal1 26.3 55.16 37.805 55.39
rect metal1 33.195 44.61 38.285 44.84
via via1 33.82 44.725 0.13 x x
rect metal2 30.2 44.55 34.0 44.9
rect metal2 30.2 44.55 30.6 55.45
via via1 30.4 55.275 0.13 x x
rect metal1 32.025 44.61 32.735 45.0
rect metal1 38.265 55.0 38.975 55.39
via_grid [strips $sf_x0 0.48 {2 4 6 8 10 12}] 51.4 54.6 0.8
rect metal2 32.9 51.1 38.1 59.8
via_grid {33.2 33.8 34.4 35.0 35.6 36.2 36.8 37.4} 59.0 59.0 1 x x
via_grid [strips $sf_x0 0.48 {0 1 3 5 7 9 11 13 14}] 45.6 48.0 0.8
rect metal2 31.85 45.3 39.15 48.6

# follower ring to the sink ring
rect li 31.6 42.75 39.4 44.2

# sink: sources (even strips) on VSS, drains on OUT, gates on one bar at the top
set sk_x0 31.97
via_grid [strips $sk_x0 0.79 {0 2 4 6 8 10 12 14}] 32.6 35.8 0.8
rect metal2 31.7 32.3 43.3 36.1
via_grid [strips $sk_x0 0.79 {1 3 5 7 9 11 13}] 38.2 41.4 0.8
rect metal2 32.5 37.9 42.9 41.7
rect metal2 34.5 37.9 42.9 45.3
rect metal1 32.135 42.16 46.43 42.39
rect metal1 32 30.3 43 31.33
via_grid {32.5 33.5 34.5 35.5 36.5 37.5 38.5 39.5 40.5 41.5 42.5} 30.6 30.6 1 x x
rect metal2 31.7 24 43.3 36.1

# OUT to the right edge
rect metal2 38 45.3 $width 48.6
pin OUT metal2 [expr {$width - 1}] 45.3 $width 48.6

# diode next to the sink at the same l and orientation. It stays one 1 um finger against
# the sink's 10 um ones because IBB is fixed at 20 uA, and its narrow-width threshold shift
# sets the ratio at about 180:1 at tt rather than 140:1 (a 10 um diode gives 13.8 of 14).
# The schematic's 3.3 mA already carries that shift, which moves over corners and mismatch.
rect metal1 45.69 39.9 46.1 40.89
rect metal1 45.97 40.66 46.43 42.39
rect metal1 46.6 38.6 46.95 39.6
rect li 43.6 39 45.4 41
via via1 45.805 40.0 0.13 y y

# enable clamp below the diode: drain up to IBB on met2, gate from the bottom pad to enb
rect li 45.5 37.8 46.9 38.7
via via1 45.98 36.5 0.13 y y
rect metal2 45.675 36.32 46.11 40.18
via via1 46.42 36.5 0.13 y y
rect metal2 46.29 32.3 46.6 36.68
rect metal2 43.3 32.3 46.6 33.0
rect metal1 46.055 33.6 46.345 35.84
rect metal1 46.055 33.6 47.8 33.95
rect metal1 46.055 37.16 46.345 37.6
stack 47.6 33.8

# IBB down to the bypass gates
rect metal1 44.3 25.66 44.6 42.39

# bypass: strips on VSS, gates on bars top and bottom, IBB pin below
set cs_x0 31.76
rect metal1 31.4 25.66 59.6 25.89
rect metal1 30.43 5.11 59.6 5.34
via via1 30.6 5.225 0.13 x x
pin IBB metal2 30.35 0 30.85 5.4
rect metal1 31.3 1.5 59.7 4.83
via_grid [strips $cs_x0 2.29 {0 1 2 3 4 5 6 7 8 9 10 11 12}] 7 24 1
rect metal2 31.4 0.3 59.7 25.2
via_grid {32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59} 1.0 1.0 1 x x

# VBB decoupling under the capacitors
set cb_x0 3.34
rect metal1 2.7 1.5 22.3 2.43
via_grid [strips $cb_x0 2.29 {0 1 2 3 4 5 6 7 8}] 4.0 7.0 1
rect metal2 3.0 0.3 22.0 7.4
via_grid {3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5 11.5 12.5 13.5 14.5 15.5 16.5 17.5 18.5 19.5 20.5 21.5} 1.0 1.0 1 x x
rect metal1 3.505 8.26 27.0 8.49
rect metal1 26.6 8.26 27.0 33.2
rect metal1 26.6 32.8 28.125 33.2
rect li 28.7 33.5 31.45 34.5
stack 26.8 28.0
rect metal3 26.5 27.6 57.9 28.4
rect metal3 57.3 27.6 57.9 29.7

# VBB divider: upper and lower strips side by side at one width and orientation, so the
# ratio tracks. The six lower strips run in series from VSS at the left to VBB at the right.
set rb_x0 50.075
set rb_top 41.8
set rb_bottom 28.65
foreach k {0 2 4} {
    set xa [expr {$rb_x0 + 1.17 * $k - 0.295}]
    rect metal1 $xa $rb_top [expr {$xa + 1.76}] [expr {$rb_top + 0.55}]
}
foreach k {1 3} {
    set xa [expr {$rb_x0 + 1.17 * $k - 0.295}]
    rect metal1 $xa $rb_bottom [expr {$xa + 1.76}] [expr {$rb_bottom + 0.55}]
}
rect metal1 49.78 27.9 50.37 28.7
rect metal1 55.63 29.0 59.2 29.9
stack 57.6 29.45
rect metal1 49.5 26.3 56.5 28.1
via_grid {50 51 52 53 54 55 56} 26.55 26.55 1 x x
rect metal2 49.6 25 56.4 26.8
rect li 56.8 35 58.33 36

# upper strip: dt at the top, from the switch
rect metal1 57.9 41.5 59.0 42.5
stack 58.2 42.0
rect metal3 58.0 41.8 58.4 50.8
rect metal3 51.5 50.4 58.4 50.8
rect metal3 51.5 50.4 51.95 53.5
stack 51.72 53.3

# switch: source to VDD round the top pad, gate from the bottom pad to enb
rect metal1 50.8 56.9 51.395 57.3
rect metal1 51.2 57.505 51.8 57.735
rect metal1 50.8 56.9 51.03 58.1
rect metal1 47.4 48.865 51.645 49.095
rect metal1 47.4 48.865 47.8 49.6
stack 47.6 49.4
rect metal3 47.4 33.6 47.8 55.8
rect metal3 47.4 55.4 55.45 55.8

# enable inverter
rect metal1 54.3 56.9 54.895 57.3
rect metal1 54.7 57.505 55.3 57.735
rect metal1 54.3 56.9 54.53 58.1
via via1 55.22 56.3 0.13 y y
rect metal2 55.0 54.85 55.45 56.45
rect metal2 55.0 54.85 59.31 55.15
via via2 55.22 55.6 0.2 xy xy
via via1 59.18 55.0 0.13 y y
rect metal1 59.2 54.11 59.645 54.34
via via1 59.72 55.0 0.13 y y
rect metal2 59.59 54.8 60.7 55.2
rect metal2 60.3 53.0 60.7 55.2
rect metal1 58.9 52.6 60.8 53.83
via via1 60.5 53.2 0.13 y y
stack 59.5 52.9
rect metal3 59.0 44.0 59.5 53.1
rect metal1 58.6 43.56 59.8 44.5
stack 59.2 44.2
rect metal1 54.855 53.6 55.145 55.0
stack 55.0 53.8
rect metal1 59.355 55.66 59.645 56.8
stack 59.5 56.55
rect metal3 54.8 53.6 64.0 54.0
rect metal3 59.3 56.35 64.0 56.8
rect metal3 63.5 0 64.0 56.8
pin EN metal3 63.5 0 64.0 1

gds write $gds_out
