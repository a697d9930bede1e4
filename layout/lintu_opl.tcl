# lintu_opl: operating-point loop (OTA, sense low-passes, CGP, enable and preset logic)

load lintu_opl -silent

# generated MOS and its geometry
proc mos {name model w l nf {ring auto}} {
    global dev
    set n [string match *nfet* $model]
    if {$ring eq "auto"} {set ring [expr {$n ? "viagb" : "viagt"}]}
    set extra [expr {$ring eq "none" ? {} : [list $ring 100]}]
    set cell [device $model w $w l $l nf $nf guard 1 {*}$extra]
    set dev($name) [dict create cell $cell n $n w $w l $l nf $nf p [expr {$l + 0.29}]]
}

proc put {name x y} {
    global dev
    dict set dev($name) x $x
    dict set dev($name) y $y
    place [dict get $dev($name) cell] $name $x $y
}

proc g {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# strip k (0 at the left), finger k's gate, its pads (side 1 top, -1 bottom)
proc sx {name k} {expr {[g $name x] + ($k - [g $name nf] / 2.0) * [g $name p]}}
proc fx {name k} {expr {[sx $name $k] + [g $name p] / 2.0}}
proc py {name side} {
    set off [expr {[g $name n] ? 0.275 : 0.32}]
    expr {[g $name y] + $side * ([g $name w] / 2.0 + $off)}
}
proc padw {name} {expr {max([g $name p] / 2.0 - 0.165, 0.145)}}

# guard ring, outer half sizes
proc hx {name} {expr {[g $name nf] / 2.0 * [g $name p] + 0.655}}
proc hy {name} {expr {[g $name w] / 2.0 + ([g $name n] ? 0.87 : 0.915)}}

# outer strip k to the guard ring on li
proc tie {name k} {
    set x [sx $name $k]
    set y [g $name y]
    set ring [expr {$k == 0 ? [g $name x] - [hx $name] + 0.1 : [g $name x] + [hx $name] - 0.1}]
    set h [expr {min([g $name w] / 2.0, 1.5)}]
    rect locali [expr {min($x, $ring)}] [expr {$y - $h}] [expr {max($x, $ring)}] [expr {$y + $h}]
}

# strip k out sideways in met1 to a vertical at xv
proc out {name k xv} {
    set x [sx $name $k]
    set y [g $name y]
    rect metal1 [expr {min($x, $xv) - 0.13}] [expr {$y - 0.115}] [expr {max($x, $xv) + 0.13}] [expr {$y + 0.115}]
}

# met1 vertical of width 0.26 (or 2h)
proc vline {x y1 y2 {h 0.13}} {
    rect metal1 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# met2 track joining vias at the x's given
proc track {y xs {h 0.15}} {
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - $h}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + $h}]
}

# supply rail on met1 and met2
proc rail {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.0}]} {
        for {set y [expr {$y1 + 0.5}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.7}]} {
            via via1 $x $y 0.13 xy x
        }
    }
}

# via2 column onto a met2 rail
proc drop2 {x y1 y2} {
    for {set y [expr {$y1 + 0.4}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.7}]} {
        via via2 $x $y 0.14 xy xy
    }
}

set H 60.0
set W 99.5

# devices
mos cgp1 sky130_fd_pr__pfet_01v8 10 4 8
mos cgp2 sky130_fd_pr__pfet_01v8 10 4 8 none
mos cgp3 sky130_fd_pr__pfet_01v8 10 4 8 none
mos pair sky130_fd_pr__pfet_01v8_lvt 8 4 10
mos mirror sky130_fd_pr__nfet_01v8 2 4 6
mos xmt sky130_fd_pr__pfet_01v8 3 1 1
mos xmtd sky130_fd_pr__pfet_01v8 4 1 2
mos xcdl sky130_fd_pr__nfet_01v8 10 5 4
foreach {name model w l} {
    xmei nfet 1 0.15  xmej pfet 2 0.15
    xmek nfet 1 0.15  xmel pfet 2 0.15
    xmra nfet 1 0.15  xmto pfet 1 0.15
    xmd1 nfet 1 1     xmd2 pfet 1 1
    xmna2 nfet 1 0.15 xmna4 pfet 1 0.15
    xmna1 nfet 1 0.15 xmna3 pfet 1 0.15
    xmpi1 nfet 1 0.15 xmpi2 pfet 2 0.15
    xmpsn nfet 4 0.15 xmpsp pfet 8 0.15
    xmpk pfet 2 0.15
} {
    mos $name sky130_fd_pr__${model}_01v8 $w $l 1
}
set rs_cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 10 nx 2 guard 0]
set rdl_cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 24.25 nx 8 guard 0]
set mim_cell [device sky130_fd_pr__cap_mim_m3_1 w 5.5 l 5.5]

load lintu_opl -silent

# rails and pins
rail 0 0 $W 2.4
rail 0 [expr {$H - 2.4}] $W $H
box values 0um 0um ${W}um 2.4um
label VSS c metal1
box values 0um [expr {$H - 2.4}]um ${W}um ${H}um
label VDD c metal1

# CGP: three rows of eight 10/4 fingers, gates VGP on wide met1 bars between the rows
set ycgp [list [expr {$H - 8.045}] [expr {$H - 20.235}] [expr {$H - 32.425}]]
foreach name {cgp1 cgp2 cgp3} y $ycgp {
    put $name 19.9 $y
    tie $name 0
    tie $name 8
    for {set k 0} {$k <= 8} {incr k} {
        via via1 [sx $name $k] $y
    }
    rect metal2 [expr {[sx $name 0] - 0.2}] [expr {$y - 0.25}] [expr {[sx $name 8] + 0.2}] [expr {$y + 0.25}]
    via via2 35.0 $y 0.14 xy xy
}
lassign $ycgp y1 y2 y3
set vgp_top [expr {$y1 + 5.435}]
set vgp_bottom [expr {$y3 - 5.9}]
rect metal1 0.6 [expr {$y1 + 5.205}] 38.6 $vgp_top
rect metal1 0.6 [expr {$y2 + 5.205}] 38.6 [expr {$y1 - 5.205}]
rect metal1 0.6 [expr {$y3 + 5.205}] 38.6 [expr {$y2 - 5.205}]
rect metal1 0.6 $vgp_bottom 38.6 [expr {$y3 - 5.205}]
pin VGP metal1 0 $vgp_bottom 1.2 $vgp_top
rect metal1 38.0 12.6 38.6 $vgp_top

# CGP's VDD strap
rect metal3 34.7 [expr {$y3 - 0.3}] 35.3 [expr {$H - 0.3}]
drop2 35.0 [expr {$H - 2.4}] $H

# sense low-passes: both resistors in one generated pair, both MIMs alike, inputs on the left
place $rs_cell rs 8.5 12.0 90
place $mim_cell csp 24.0 16.0
place $mim_cell csn 24.0 8.0
set yp 12.415
set yn 11.585
foreach y [list $yp $yn] {
    via via1 2.5 $y 0.13 x x
    via via1 14.5 $y 0.13 x x
}

# OUTD in on the left, VREF from the bottom
pin OUTD metal2 0 [expr {$yp - 0.2}] 2.7 [expr {$yp + 0.2}]
rect metal2 0.7 [expr {$yn - 0.13}] 2.7 [expr {$yn + 0.13}]
via via2 0.9 $yn 0.14 xy xy
rect metal3 0.7 0 1.1 $yn
pin VREF metal3 0.7 0 1.1 1.0

# sp: resistor to the MIM's top plate above it (other met3 kept 1.34 um from the plates), then up to the pair's gates
rect metal2 14.5 [expr {$yp - 0.13}] 16.9 [expr {$yp + 0.13}]
rect metal2 16.5 [expr {$yp - 0.13}] 16.9 21.0
rect metal2 16.5 20.6 20.8 21.0
via via2 20.6 20.8 0.14 xy xy
via via3 21.5 20.8 0.16 xy xy
rect metal3 20.4 20.6 39.7 21.0
rect metal4 21.0 18.3 22.0 21.05

# sn: resistor to the MIM's top plate below it, then up to the pair's gates
rect metal2 14.5 [expr {$yn - 0.13}] 16.3 [expr {$yn + 0.13}]
rect metal2 15.9 3.0 16.3 [expr {$yn + 0.13}]
rect metal2 15.9 3.0 24.8 3.4
via via2 24.6 3.2 0.14 xy xy
via via3 25.4 3.2 0.16 xy xy
rect metal3 24.4 3.0 40.7 3.4
rect metal4 24.9 2.95 25.8 5.7

# MIM bottom plates to VSS on the left, clear of the via strip
rect metal3 20.32 0 21.3 13.1
drop2 20.8 0 2.4

# input pair: fingers D A B B A A B B A D with A = XMI2 (sn, drain VGP) and B = XMI1 (sp, drain dl),
# common centroid, dummies at both ends tied off to VDD
set xp 63.3
set yp [expr {$H - 7.045}]
put pair $xp $yp
tie pair 0
tie pair 10
foreach k {0 10} f {0 9} {
    set x [sx pair $k]
    rect metal1 [expr {min($x, [fx pair $f]) - 0.115}] [expr {$yp + 3.8}] [expr {max($x, [fx pair $f]) + 0.115}] [expr {$yp + 4.435}]
}
set ytl [expr {$yp + 2.5}]
set ydl $yp
set yvp [expr {$yp - 2.5}]
foreach k {2 4 6 8} {via via1 [sx pair $k] $ytl}
foreach k {3 7} {via via1 [sx pair $k] $ydl}
foreach k {1 5 9} {via via1 [sx pair $k] $yvp}
foreach f {2 3 6 7} {via via1 [fx pair $f] [py pair 1] 0.13 x x}
foreach f {1 4 5 8} {via via1 [fx pair $f] [py pair -1] 0.13 x x}
rect metal2 39.3 [expr {[py pair 1] - 0.13}] [expr {[fx pair 7] + 0.2}] [expr {[py pair 1] + 0.13}]
via via2 39.5 [expr {[py pair 1] - 0.075}] 0.14 xy xy
rect metal3 39.3 20.6 39.7 [expr {[py pair 1] - 0.075}]
rect metal2 40.3 [expr {[py pair -1] - 0.13}] [expr {[fx pair 8] + 0.2}] [expr {[py pair -1] + 0.13}]
via via2 40.5 [py pair -1] 0.14 xy xy
rect metal3 40.3 3.0 40.7 [py pair -1]
rect metal2 38.1 [expr {$yvp - 0.2}] [expr {[sx pair 9] + 0.2}] [expr {$yvp + 0.2}]
via via1 38.3 $yvp

# tail XMT and its reference XMTD beside the pair
put xmt 87.9 [expr {$H - 4.545}]
put xmtd 91.75 [expr {$H - 5.045}]
tie xmt 0
tie xmtd 0
tie xmtd 2
rect metal2 [expr {[sx pair 2] - 0.2}] [expr {$ytl - 0.2}] [expr {[sx xmt 1] + 0.2}] [expr {$ytl + 0.2}]
via via1 [sx xmt 1] $ytl

# IBO to both gates, below the pair's well
set yibo 47.0
rect metal1 [expr {[fx xmtd 0] - 0.48}] [expr {[py xmtd -1] - 0.115}] [expr {[fx xmtd 1] + 0.48}] [expr {[py xmtd -1] + 0.115}]
vline [sx xmtd 1] [expr {[g xmtd y] - 1.9}] [py xmtd -1] 0.115
vline [sx xmtd 1] [py xmtd -1] [expr {$yibo - 0.2}] 0.15
rect metal1 [expr {[g xmt x] - 0.48}] [expr {$yibo - 0.2}] [expr {[g xmt x] + 0.48}] [py xmt -1]
rect metal1 [expr {[g xmt x] - 0.48}] [expr {$yibo - 0.2}] [expr {[sx xmtd 1] + 0.15}] [expr {$yibo + 0.2}]
rect nwell 41.0 [expr {$yp - 5.095}] 94.0 [expr {$H - 1.9}]

# mirror: fingers D A B B A D with A = XML2 (drain VGP) and B = XML1 (diode, dl), dummies to VSS
set ym 44.8
put mirror 53.3 $ym
tie mirror 0
tie mirror 6
foreach k {0 6} f {0 5} {
    set x [sx mirror $k]
    rect metal1 [expr {min($x, [fx mirror $f]) - 0.115}] [expr {$ym + 0.8}] [expr {max($x, [fx mirror $f]) + 0.115}] [expr {[py mirror 1] + 0.115}]
}
rect metal1 [expr {[sx mirror 1] + 0.165}] [expr {[py mirror 1] - 0.115}] [expr {[sx mirror 5] - 0.165}] [expr {[py mirror 1] + 0.115}]
vline [sx mirror 3] [expr {$ym + 0.8}] 47.4 0.115
foreach k {0 2 4 6} {via via1 [sx mirror $k] [expr {$ym - 0.45}]}
foreach k {1 5} {via via1 [sx mirror $k] [expr {$ym + 0.45}]}
rect metal2 [expr {[sx mirror 0] - 0.2}] [expr {$ym - 0.62}] 67.7 [expr {$ym - 0.28}]
via via2 67.5 [expr {$ym - 0.45}] 0.14 xy xy
rect metal3 67.3 0 67.7 [expr {$ym - 0.45}]
drop2 67.5 0 2.4
rect metal2 38.1 [expr {$ym + 0.28}] [expr {[sx mirror 5] + 0.2}] [expr {$ym + 0.62}]
via via1 38.3 [expr {$ym + 0.45}]

# dl from the mirror's gates up to the pair's drains
via via1 [sx mirror 3] 47.3
rect metal2 [sx mirror 3] 47.1 66.7 47.5
via via2 66.5 47.3 0.14 xy xy
rect metal3 66.3 47.3 66.7 $ydl
via via2 66.5 $ydl 0.14 xy xy
rect metal2 [expr {[sx pair 3] - 0.2}] [expr {$ydl - 0.2}] [expr {[sx pair 7] + 0.2}] [expr {$ydl + 0.2}]

# preset delay: XRDL as eight 24.25 um segments in series, ends at the bottom; XCDL beside it
set xr 68.0
place $rdl_cell rdl $xr 17.0
proc seg {k} {global xr; expr {$xr + ($k - 3.5) * 0.83}}
foreach k {0 2 4 6} {rect metal1 [expr {[seg $k] - 0.125}] 30.0 [expr {[seg [expr {$k + 1}]] + 0.125}] 30.4}
foreach k {1 3 5} {rect metal1 [expr {[seg $k] - 0.125}] 3.4 [expr {[seg [expr {$k + 1}]] + 0.125}] 3.8}
rect metal1 [expr {[seg 0] - 0.15}] 2.825 [expr {[seg 0] + 0.15}] 13.39
rect metal1 [expr {[seg 7] - 0.15}] 2.825 [expr {[seg 7] + 0.15}] 11.55

put xcdl 52.05 8.0
tie xcdl 0
tie xcdl 4
for {set k 0} {$k <= 4} {incr k} {via via1 [sx xcdl $k] 8.0}
rect metal2 [expr {[sx xcdl 0] - 0.2}] 7.75 [expr {[sx xcdl 4] + 0.2}] 8.25
rect metal1 [expr {[sx xcdl 0] + 0.165}] [expr {[py xcdl 1] - 0.115}] [expr {[seg 0] + 0.15}] [expr {[py xcdl 1] + 0.115}]

# logic: nfets on the VSS rail, pfets under a local VDD rail, tracks between them
set cols {
    xmei xmej 73.2
    xmek xmel 75.95
    xmra xmto 78.7
    xmd1 xmd2 81.875
    xmna2 xmna4 85.05
    xmna1 xmna3 87.8
    xmpi1 xmpi2 90.55
    xmpsn xmpsp 93.6
    {} xmpk 96.3
}
foreach {nmos pmos x} $cols {
    if {$nmos ne ""} {put $nmos $x [expr {2.1 + [g $nmos w] / 2.0 + 0.9}]}
    put $pmos $x [expr {14.48 + [g $pmos w] / 2.0 + 0.915}]
}
proc xd {name} {expr {[g $name x] + [hx $name] + 0.35}}
proc xs {name} {expr {[g $name x] - [hx $name] - 0.35}}

# unused gate pads of the short devices, grown to met1's minimum area
foreach {nmos pmos x} $cols {
    foreach name [list $nmos $pmos] side {-1 1} {
        if {$name eq "" || [g $name l] > 0.5} continue
        rect metal1 [expr {$x - 0.25}] [expr {[py $name $side] - 0.115}] [expr {$x + 0.25}] [expr {[py $name $side] + 0.115}]
    }
}

foreach name {xmei xmek xmra xmd1 xmna2 xmpi1 xmej xmel xmto xmd2 xmna4 xmna3 xmpi2} {tie $name 0}
tie xmpk 1

# local VDD rail, strapped to the top one
rail 72.3 24.2 99.0 26.2
foreach {nmos pmos x} $cols {
    rect metal1 [expr {$x - [hx $pmos] + 0.11}] [expr {[g $pmos y] + [g $pmos w] / 2.0 + 0.8}] [expr {$x + [hx $pmos] - 0.11}] 24.3
}
rect metal3 98.2 24.3 98.8 [expr {$H - 0.2}]
drop2 98.5 24.2 26.2
drop2 98.5 [expr {$H - 2.4}] $H
rect nwell 72.1 14.3 97.4 24.6

# tracks
set t(enb) 8.6
set t(dly) 9.3
set t(pre) 10.0
set t(dlb) 10.7
set t(enbuf) 11.4
set t(preb) 12.1
set t(vgp) 12.8

# gates joined through the channel, and single gates down or up to their track
foreach {nmos pmos} {xmei xmej xmek xmel xmd1 xmd2 xmna2 xmna4 xmna1 xmna3 xmpi1 xmpi2} {
    vline [g $nmos x] [py $nmos 1] [py $pmos -1] 0.145
}
foreach {name net} {xmra enb xmpsn pre} {vline [g $name x] [py $name 1] $t($net) 0.145}
foreach {name net} {xmto enbuf xmpsp preb xmpk enbuf} {vline [g $name x] [py $name -1] $t($net) 0.145}

# drains
foreach {nmos pmos} {xmei xmej xmek xmel xmd1 xmd2 xmna1 xmna3 xmpi1 xmpi2} {
    out $nmos 1 [xd $nmos]
    out $pmos 1 [xd $nmos]
    vline [xd $nmos] [g $nmos y] [g $pmos y]
}
out xmra 1 [xd xmra]
vline [xd xmra] [g xmra y] $t(dly)
out xmna2 1 [sx xmna1 0]
out xmna4 1 [xd xmna4]
vline [xd xmna4] [g xmna4 y] $t(preb)
foreach k {0 1} xv [list [xs xmpsn] [xd xmpsn]] {
    out xmpsn $k $xv
    out xmpsp $k $xv
    vline $xv [g xmpsn y] [g xmpsp y]
}
out xmpk 0 [xd xmpsn]

foreach {net xs} [list \
    enb [list [xd xmei] [g xmek x] [g xmra x]] \
    dly [list [seg 0] [xd xmra] [g xmd1 x]] \
    pre [list [xd xmpi1] [g xmpsn x]] \
    dlb [list [xd xmd1] [g xmna2 x]] \
    enbuf [list [seg 7] [xd xmek] [g xmto x] [g xmna1 x] [g xmpk x]] \
    preb [list [xd xmna4] [xd xmna1] [g xmpi1 x] [g xmpsp x]] \
    vgp [list 38.3 [xd xmpsn]]] {
    track $t($net) $xs
    foreach x $xs {via via1 $x $t($net)}
}

# EN, VGPP and IBO from the bottom edge
set xen [expr {[g xmei x] - 0.8}]
via via1 [g xmei x] 7.9
rect metal2 [expr {$xen - 0.2}] 7.77 [g xmei x] 8.03
via via2 $xen 7.9 0.14 xy xy
rect metal3 [expr {$xen - 0.2}] 0 [expr {$xen + 0.2}] 7.9
pin EN metal3 [expr {$xen - 0.2}] 0 [expr {$xen + 0.2}] 1.0

set xvgpp [expr {[xs xmpsn] - 0.8}]
via via1 [xs xmpsn] 7.9
rect metal2 [expr {$xvgpp - 0.2}] 7.77 [xs xmpsn] 8.03
via via2 $xvgpp 7.9 0.14 xy xy
rect metal3 [expr {$xvgpp - 0.2}] 0 [expr {$xvgpp + 0.2}] 7.9
pin VGPP metal3 [expr {$xvgpp - 0.2}] 0 [expr {$xvgpp + 0.2}] 1.0

set xibo [xd xmra]
out xmto 1 $xibo
via via1 $xibo [g xmto y]
rect metal2 [expr {$xibo - 0.19}] [g xmto y] [expr {$xibo + 0.19}] 16.8
via via2 $xibo 16.6 0.14 xy xy
rect metal3 [expr {$xibo - 0.2}] 0 [expr {$xibo + 0.2}] $yibo
via via2 $xibo $yibo 0.14 xy xy
via via1 [g xmt x] $yibo
rect metal2 [expr {$xibo - 0.19}] [expr {$yibo - 0.13}] [expr {[g xmt x] + 0.2}] [expr {$yibo + 0.13}]
pin IBO metal3 [expr {$xibo - 0.2}] 0 [expr {$xibo + 0.2}] 1.0

gds write $gds_out
