# Integrator OTA layout

# Units are um. The cell is mirrored about x = 0: NMOS row at y = 0, input pair in its deep n-well at
# y = 7, PMOS row at y = 18, and the nulling element and the capacitors above the vdd rail.

drc off
load ota -silent
select top cell
erase

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# Top-plate leads: across, then up into the plate
proc m4path {x1 y1 x2 y2} {
    rect m4 [expr {min($x1, $x2) - 0.2}] [expr {$y1 - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y1 + 0.2}]
    rect m4 [expr {$x2 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] $y2
}

# Kit devices, lower left corner at (x, y)
proc device {name kind x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    eval magic::gencell sky130::sky130_fd_pr__$kind $name $params
}
# Cells in a row abut. Only the rightmost keeps the contacts of its right guard side, because two
# overlapping rows of guard contacts break the contact spacing rules.
proc nmos {name x w l nf {right 0} {y 0}} {
    device $name nfet_01v8 $x $y "w $w l $l nf $nf guard 1 botc 0 viagl 100 grc $right viagr [expr {100 * $right}]"
}
proc pmos {name x w l nf {right 0} {y 18}} {
    device $name pfet_01v8 $x $y "w $w l $l nf $nf guard 1 topc 0 viagl 100 grc $right viagr [expr {100 * $right}]"
}
proc width {l nf} { expr {0.85 + $nf * $l + ($nf + 1) * 0.29} }
proc strip {x l k} { expr {$x + 0.57 + $k * ($l + 0.29)} }
proc gate {x l k} { expr {$x + 0.715 + $l / 2.0 + $k * ($l + 0.29)} }

# NMOS sources run down to the vss rail, PMOS sources up to the vdd rail
proc nsource {x l k} {
    set s [strip $x $l $k]
    rect m1 [expr {$s - 0.115}] -0.115 [expr {$s + 0.115}] 0.6
}
proc psource {x w l k} {
    set s [strip $x $l $k]
    rect m1 [expr {$s - 0.115}] [expr {18.7 + $w}] [expr {$s + 0.115}] [expr {19.31 + $w}]
}
# PMOS gate contacts join along the bottom
proc pgates {x l nf} {
    rect m1 [expr {$x + 0.735}] 18.4 [expr {$x + 0.695 + $l + ($nf - 1) * ($l + 0.29)}] 18.63
}
# Fill from a short PMOS cell's top guard up to the vdd rail
proc pfill {x w l nf} {
    rect m1 $x [expr {19.195 + $w}] [expr {$x + [width $l $nf]}] 23.4
}

# NMOS row, left to right
set xMB -49.92
set xMPB -46.49
set xMC -43.06
set xMKN -39.63
set xM7P -36.2
set xMKA -12.16
set xMTAIL -9.73
set xMKB 9.73
set xM7N 12.16
nmos MB $xMB 2 2 1
nmos MPB $xMPB 2 2 1
nmos MC $xMC 2.5 2 1
nmos MKN $xMKN 5 2 1
nmos M7P $xM7P 2 2 10
nmos MKA $xMKA 1 1 1
nmos MTAIL $xMTAIL 2 2 8
nmos MKB $xMKB 1 1 1
nmos M7N $xM7N 2 2 10 1

# vss rail, extended left for CB
rect m1 -67 -1.2 36.2 0.2
foreach {x l nf} [list $xMB 2 1 $xMPB 2 1 $xMC 2 1 $xMKN 2 1 $xMKA 1 1 $xMKB 1 0] {
    nsource $x $l $nf
}
foreach {x nf} [list $xM7P 10 $xMTAIL 8 $xM7N 10] {
    for {set k 0} {$k <= $nf} {incr k 2} { nsource $x 2 $k }
}

# ib gate track; MB is the diode
hwire m2 2.75 -49.92 36.2
rect m1 [expr {[strip $xMB 2 0] - 0.115}] 2.4 [expr {[strip $xMB 2 0] + 0.25}] 2.865
foreach x [list $xMB $xMPB] { via1 [gate $x 2 0] 2.75 }
for {set k 0} {$k < 10} {incr k} {
    via1 [gate $xM7P 2 $k] 2.75
    via1 [gate $xM7N 2 $k] 2.75
}
for {set k 0} {$k < 8} {incr k} { via1 [gate $xMTAIL 2 $k] 2.75 }

# cmc gate track
hwire m2 3.25 -44.5 -36.2
via1 [gate $xMC 2 0] 3.25
via1 [gate $xMKN 2 0] 5.75
vwire m2 [gate $xMKN 2 0] 3.25 5.75 0.26

# NMOS drains
foreach {x net} [list $xMPB pb $xMC cd $xMKN kick] {
    set s [strip $x 2 0]
    set y [expr {$net eq "pb" ? 1.475 : 1.725}]
    via1 $s $y
    via2 $s $y
}
foreach {x sign} [list $xM7P -1 $xM7N 1] {
    for {set k 1} {$k < 10} {incr k 2} { via1 [strip $x 2 $k] 1.475 }
}
hwire m2 1.475 -35.52 -15.02
hwire m2 1.475 15.02 35.52
via2 -35.52 1.475
via2 35.52 1.475
for {set k 1} {$k < 8} {incr k 2} { via1 [strip $xMTAIL 2 $k] 1.475 }
hwire m2 1.475 -6.87 6.87
via2 0 1.475

# Latch detector: MKA and MKB drains to xp and xn, gates to the kick track under the vss rail
foreach {sign} {-1 1} {
    set drain [expr {$sign * 11.59}]
    set kick [expr {$sign * 10.75}]
    via1 $drain 0.975
    via2 $drain 0.975
    via1 $kick 1.75
    via2 $kick 1.75
    vwire m3 $kick 1.75 -2.0
    via2 $kick -2.0
}
hwire m2 -2.0 -39.06 10.75
via2 -39.06 -2.0
vwire m3 -39.06 -2.0 19.045

# Input pair: dummy, A A B B B B A A, dummy, in an isolated p-well tied to tail
set xPair -20.77
device M1 nfet_01v8 $xPair 7 "w 2.7 l 3.75 nf 10 guard 1 viagl 100 viagr 100"
rect dnwell -22.37 5.4 22.37 12.87
rect nwell -22.77 5.0 22.77 6.43
rect nwell -22.77 11.84 22.77 13.27
rect nwell -22.77 5.0 -21.34 13.27
rect nwell 21.34 5.0 22.77 13.27
rect nsubdiffcont -10 12.3 10 12.8
rect locali -10 12.3 10 12.8
rect mcon -9.9 12.38 9.9 12.72
rect m1 -10 12.3 10 12.8
via1 -9.7 12.55
via2 -9.7 12.55
vwire m3 -9.7 12.55 24.0 0.4
via2 -9.7 24.0
via1 -9.7 24.0

# pair strips: tail 0 1 3 5 7 9 10, xp 2 8, xn 4 6
hwire m2 8.235 -20.9 20.9
foreach k {0 1 3 5 7 9 10} { via1 [expr {-20.2 + 4.04 * $k}] 8.235 }
via1 -20.77 8.235
via1 20.77 8.235
via2 0 8.235
vwire m3 0 1.475 8.235
hwire m2 9.135 -12.12 12.12
via1 -12.12 9.135
via1 12.12 9.135
hwire m2 10.035 -4.04 11.59
via1 -4.04 10.035
via1 4.04 10.035
# dummy gates to tail
rect m1 -20.315 10.4 -19.95 10.875
rect m1 19.95 10.4 20.315 10.875
# inp on the top gate contacts of A, inn on the bottom ones of B
hwire m2 10.76 -26 14.14
foreach x {-14.14 -10.1 10.1 14.14} { via1 $x 10.76 }
hwire m2 7.51 -6.06 26
foreach x {-6.06 -2.02 2.02 6.06} { via1 $x 7.51 }

# xp and xn columns from the latch detector through the pair and the loads to the nulling element
vwire m3 -11.59 0.975 32.1
vwire m3 11.59 0.975 32.1
via2 -11.59 9.135
via2 11.59 10.035

# PMOS row: MPD MD MKP MEP M6P dummy loads dummy M6N MEN
set xMPD -70.6
set xMD -59.17
set xMKP -53.74
set xMEP -42.31
set xM6P -36.88
set xDL -32.58
set xLoad -21.15
set xDR 21.15
set xM6N 32.58
set xMEN 36.88
pmos MPD $xMPD 2 10 1
pmos MD $xMD 1 4 1
pmos MKP $xMKP 0.42 10 1
pmos MEP $xMEP 1 4 1
pmos M6P $xM6P 3 0.5 4
pmos DL $xDL 2.5 10 1
pmos ML $xLoad 2.5 10 4
pmos DR $xDR 2.5 10 1
pmos M6N $xM6N 3 0.5 4
pmos MEN $xMEN 1 4 1 1

# vdd rail and source straps
rect m1 -70.6 23.1 42.31 24.51
foreach {x w l nf} [list $xMPD 2 10 1 $xMD 1 4 1 $xMKP 0.42 10 1 $xMEP 1 4 1 $xM6P 3 0.5 4 $xDL 2.5 10 1 $xLoad 2.5 10 4 \
        $xDR 2.5 10 1 $xM6N 3 0.5 4 $xMEN 1 4 1] {
    pfill $x $w $l $nf
}
psource $xMPD 2 10 1
psource $xMD 1 4 1
psource $xMKP 0.42 10 0
psource $xMEP 1 4 0
psource $xMEN 1 4 1
foreach x [list $xM6P $xM6N] {
    foreach k {0 2 4} { psource $x 3 0.5 $k }
}
foreach k {1 3} { psource $xLoad 2.5 10 $k }
foreach x [list $xDL $xDR] {
    psource $x 2.5 10 0
    psource $x 2.5 10 1
}

# PMOS gate tracks: pb, cd, then xp and xn
hwire m2 17.4 -64.885 -5.0
hwire m2 16.8 -56.455 39.595
hwire m2 16.2 -35.915 -11.59
hwire m2 16.2 11.59 35.915
via2 -45.92 17.4
via2 -42.49 16.8
via2 -11.59 16.2
via2 11.59 16.2
foreach {x l nf y} [list $xMPD 10 1 17.4 $xMD 4 1 16.8 $xMKP 10 1 17.4 $xMEP 4 1 16.8 $xMEN 4 1 16.8 \
        $xLoad 10 4 17.4 $xM6P 0.5 4 16.2 $xM6N 0.5 4 16.2] {
    pgates $x $l $nf
}
foreach {x y} {-64.885 17.4 -56.455 16.8 -48.0 17.4 -39.595 16.8 39.595 16.8 -5.0 17.4 -35.915 16.2 35.915 16.2} {
    vwire m1 $x 18.5 $y 0.23
    via1 $x $y
}
# diodes MPD and MD, dummies tied off
foreach {x} [list $xMPD $xMD $xDL $xDR] {
    set s [strip $x [expr {$x == $xMD ? 4 : 10}] 0]
    rect m1 [expr {$s - 0.115}] 18.4 [expr {$s + 0.25}] 18.9
}
rect m1 [expr {[strip $xDR 10 1] - 0.25}] 18.4 [expr {[strip $xDR 10 1] + 0.115}] 18.9

# PMOS drains: loads xp 0 4 and xn 2, MEP and MEN, M6P and M6N, MKP to kick
hwire m2 19.835 -37.45 20.58
via1 -20.58 19.835
via1 20.58 19.835
via2 -11.59 19.835
hwire m2 21.335 0 37.45
via1 0 20.6
vwire m2 0 20.6 21.335 0.26
via2 11.59 21.335
via1 -37.45 19.335
vwire m2 -37.45 19.335 19.835 0.26
via1 37.45 19.335
vwire m2 37.45 19.335 21.335 0.26
foreach sign {-1 1} {
    set a [expr {$sign * 35.52}]
    set b [expr {$sign * 33.94}]
    via1 $a 20.5
    via1 $b 20.5
    hwire m2 20.5 $a $b
    via2 $a 20.5
    vwire m3 $a 1.475 26.5 0.4
}
via1 -42.88 19.045
hwire m2 19.045 -42.88 -39.06
via2 -39.06 19.045

# Bias columns: ib, pb, cd
via2 -49.35 2.75
vwire m3 -49.35 2.75 24.6
vwire m3 -45.92 1.475 24.6
vwire m3 -42.49 1.725 16.8

# Capacitors above the vdd rail
device CB cap_mim_m3_1 -70 26 "w 10 l 10"
device CPB cap_mim_m3_1 -57 26 "w 10 l 10"
device CCP cap_mim_m3_1 -44 26 "w 13.5 l 13.5"
device CCN cap_mim_m3_1 28.64 26 "w 13.5 l 13.5"

# Nulling element: PMOS sources in rows A and B on the vdd rail, NMOS row above them
set wZ 2.4
set yA 24.3
set yB [expr {$yA + 3.81}]
set yN 33.5
pmos MSAP -21.43 2 20 1 0 $yA
pmos MSAN 0 2 20 1 1 $yA
pmos MSBP -21.43 2 20 1 0 $yB
pmos MSBN 0 2 20 1 1 $yB
set dx 1.0
nmos MDBP [expr {-7.58 - $dx}] 1 1 1 0 $yN
nmos MZP [expr {-5.15 - $dx}] $wZ 0.5 2 0 $yN
nmos MDAP [expr {-2.43 - $dx}] 1 1 1 0 $yN
nmos MDAN $dx 1 1 1 0 $yN
nmos MZN [expr {2.43 + $dx}] $wZ 0.5 2 0 $yN
nmos MDBN [expr {5.15 + $dx}] 1 1 1 1 $yN

# Row A's bottom guard lies under the vdd rail. Row B keeps its own guard, because the contacts of two
# shared guard sides break the contact spacing at the corners, and row A's strap reaches up to its
# guard contacts. The n-well gap to the loads is filled, because it is narrower than the n-well spacing.
rect nwell -21.695 23.5 21.695 [expr {$yA - 0.2}]
rect m1 -21.43 [expr {$yA + 3.195}] 21.43 [expr {$yB + 0.2}]
rect m1 -21.43 [expr {$yB + 3.195}] 21.43 [expr {$yB + 3.59}]
foreach y [list $yA $yB] {
    foreach x {-20.86 20.86} {
        rect m1 [expr {$x - 0.115}] [expr {$y + 2.7}] [expr {$x + 0.115}] [expr {$y + 3.31}]
    }
}

# pb to both gate bars
foreach y [list [expr {$yA + 0.515}] [expr {$yB + 0.515}]] {
    hwire m2 $y -19.5 19.5
    foreach x {-19.5 -13 -7 -1.5 1.5 7 13 19.5} { via1 $x $y }
    via2 -16 $y
}
via2 -16 17.4
vwire m3 -16 17.4 [expr {$yB + 0.515}]

# NMOS row tracks: xp and zp on the strips, gates above them
set yStrip [expr {$yN + 0.975}]
set yUpper [expr {$yN + $wZ + 0.2}]
set yGate [expr {$yN + $wZ + 0.775}]
set yWell [expr {$yN + $wZ + 1.625}]
foreach {s plate} {-1 -37 1 36} {
    # diode ties of MDB and MDA
    set a [expr {$s * (7.125 + $dx)}]
    set b [expr {$s * (6.76 + $dx)}]
    rect m1 [expr {min($a, $b)}] [expr {$yN + 1.4}] [expr {max($a, $b)}] [expr {$yN + 1.865}]
    set a [expr {$s * (0.82 + $dx)}]
    set b [expr {$s * (0.455 + $dx)}]
    rect m1 [expr {min($a, $b)}] [expr {$yN + 1.4}] [expr {max($a, $b)}] [expr {$yN + 1.865}]

    foreach x {7.01 5.72 4.58 3.79 1.86 0.57} { via1 [expr {$s * ($x + $dx)}] $yStrip }
    hwire m2 $yStrip [expr {$s * (5.72 + $dx)}] [expr {$s * (4.58 + $dx)}]
    hwire m2 $yStrip [expr {$s * (3.79 + $dx)}] [expr {$s * (1.86 + $dx)}]
    foreach x {4.58 3.0} { via1 [expr {$s * ($x + $dx)}] $yUpper }
    hwire m2 $yUpper [expr {$s * (4.58 + $dx)}] [expr {$s * (3.0 + $dx)}]
    foreach x {4.185 3.395} { via1 [expr {$s * ($x + $dx)}] $yGate }
    hwire m2 $yGate [expr {$s * (7.01 + $dx)}] [expr {$s * (4.185 + $dx)}]
    hwire m2 $yGate [expr {$s * (3.395 + $dx)}] [expr {$s * (0.57 + $dx)}]

    # vap from row A and vbp from row B
    set drain [expr {$s * 0.57}]
    set va [expr {$s * (0.57 + $dx)}]
    set vb [expr {$s * (7.01 + $dx)}]
    via1 $drain [expr {$yA + 1.835}]
    via1 $drain [expr {$yB + 1.835}]
    hwire m2 [expr {$yA + 1.835}] $drain $va
    hwire m2 [expr {$yB + 1.835}] $drain $vb
    foreach {x y} [list $va [expr {$yA + 1.835}] $vb [expr {$yB + 1.835}]] {
        via2 $x $y
        via2 $x $yStrip
        via2 $x $yGate
        vwire m3 $x $y $yGate
    }

    # xp from its column
    set x [expr {$s * (2.43 + $dx)}]
    via2 [expr {$s * 11.59}] 32.1
    hwire m2 32.1 [expr {$s * 11.59}] $x
    via2 $x 32.1
    via2 $x $yStrip
    vwire m3 $x 32.1 $yWell

    # p-well of this side on xp, through the top guard
    rect m1 [expr {min($s * (0.3 + $dx), $s * (5.3 + $dx))}] [expr {$yWell - 0.425}] \
        [expr {max($s * (0.3 + $dx), $s * (5.3 + $dx))}] [expr {$yWell + 0.425}]
    via1 $x $yWell
    via2 $x $yWell

    # zp down to the top-plate lead under the capacitor
    set x [expr {$s * (3.79 + $dx)}]
    via2 $x $yUpper
    via3 $x $yUpper
    rect m3 [expr {$x - 0.3}] [expr {$yUpper - 0.3}] [expr {$x + 0.3}] [expr {$yUpper + 0.3}]
    vwire m4 $x 25.3 $yUpper 0.4
    m4path $x 25.3 $plate 26.8
}

# Deep n-well under both NMOS groups, with an n-well ring that merges with row B's n-well and an n-well
# divider on the axis, so each side's devices sit in a p-well of their own
set left [expr {-7.58 - $dx - 0.57}]
set bottom [expr {$yN - 0.57}]
set top [expr {$yN + $wZ + 2.6}]
rect dnwell [expr {$left - 1.03}] [expr {$bottom - 1.03}] [expr {-$left + 1.03}] [expr {$top + 1.03}]
rect nwell [expr {$left - 1.43}] [expr {$bottom - 1.43}] [expr {-$left + 1.43}] $bottom
rect nwell [expr {$left - 1.43}] $top [expr {-$left + 1.43}] [expr {$top + 1.43}]
rect nwell [expr {$left - 1.43}] $bottom $left $top
rect nwell [expr {-$left}] $bottom [expr {-$left + 1.43}] $top
rect nwell [expr {0.57 - $dx}] $bottom [expr {$dx - 0.57}] $top

# CB and CPB top plates from the ib and pb columns, which stop 1.34 um short of the plates
via3 -49.35 24.6
m4path -49.35 24.6 -64 26.8
via3 -45.92 24.6
m4path -45.92 24.6 -48 26.8

# CB and CPB bottom plates to vss and vdd
vwire m3 -55 24.0 26.2 0.5
via2 -55 24.0
via1 -55 24.0
vwire m3 -66 -0.6 26.2 0.5
via2 -66 -0.6
via1 -66 -0.6

# Ports in the schematic's order
set index 0
foreach {name layer x y} {
    vdd m1 -60 23.9
    vss m1 -20 -0.6
    inp m2 -25 10.76
    inn m2 25 7.51
    outp m3 -35.52 24.8
    outn m3 35.52 24.8
    cmc m2 -44 3.25
    ib m2 -20 2.75
} {
    incr index
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

select top cell
file mkdir build/gds
gds write build/gds/ota.gds
puts "ota: wrote build/gds/ota.gds"
