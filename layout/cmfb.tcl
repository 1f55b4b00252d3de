# Integrator CMFB layout

# Units are um. The switches and capacitors are mirrored about x = 0, the phase buffers and the
# reference diode sit to the left of them.

drc off
load cmfb -silent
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
proc box2 {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Vias with their metal stretched along the wire they land on (v: vertical, h: horizontal)
proc via1 {x y m1 m2} {
    box2 via1 $x $y 0.13 0.13
    if {$m1 eq "v"} { box2 m1 $x $y 0.13 0.18 } else { box2 m1 $x $y 0.18 0.13 }
    if {$m2 eq "v"} { box2 m2 $x $y 0.13 0.18 } else { box2 m2 $x $y 0.18 0.13 }
}
proc via2 {x y m2} {
    box2 via2 $x $y 0.14 0.14
    if {$m2 eq "v"} { box2 m2 $x $y 0.14 0.19 } else { box2 m2 $x $y 0.19 0.14 }
    box2 m3 $x $y 0.19 0.165
}
proc via3 {x y} {
    box2 via3 $x $y 0.16 0.16
    box2 m4 $x $y 0.165 0.165
    box2 m3 $x $y 0.21 0.16
}

# Kit devices, lower left corner at (x, y)
proc device {name kind x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    eval magic::gencell sky130::sky130_fd_pr__$kind $name $params
}
# Cells in a row abut. Only the rightmost of a row keeps the contacts of its right guard side, because
# two overlapping rows of guard contacts break the contact spacing rules.
set yN 0
set yP 7.6
proc nmos {name x w l {right 0}} {
    device $name nfet_01v8 $x $::yN "w $w l $l nf 1 guard 1 botc 0 viagl 100 grc $right viagr [expr {100 * $right}]"
}
proc pmos {name x w {right 0}} {
    device $name pfet_01v8 $x $::yP "w $w l 0.15 nf 1 guard 1 topc 0 viagl 100 grc $right viagr [expr {100 * $right}]"
}
proc strip {x l k} { expr {$x + 0.57 + $k * ($l + 0.29)} }
proc gate {x l} { expr {$x + 0.715 + $l / 2.0} }

# Source and drain tracks on metal3, below the vss rail and above the vdd rail
set track(n,ap) -1.8
set track(n,an) -2.5
set track(n,bp) -3.2
set track(n,bn) -3.9
set track(n,vcm) -4.6
set track(n,ib) -5.3
set track(n,outp) -6.0
set track(n,outn) -6.7
set track(n,cmc) -7.4
set track(p,ap) 11.6
set track(p,an) 12.3
set track(p,vcm) 13.0
set track(p,outp) 13.7
set track(p,outn) 14.4

# Gate tracks on metal2, NMOS-only nets lowest and PMOS-only nets highest
set gtrack(s1) 2.4
set gtrack(s2) 3.0
set gtrack(ph1b) 3.6
set gtrack(ph1) 4.2
set gtrack(ph2b) 4.8
set gtrack(ph2) 5.4
set gtrack(s1b) 6.0
set gtrack(s2b) 6.6

# Metal4 columns
set column(ib) -33.5
set column(outp) -26.5
set column(cmcl) -22.76
set column(ap) -7.75
set column(bp) -6.0
set column(cmc) 0
set column(vcm) 3.0
set column(bn) 6.0
set column(an) 7.75
set column(cmcr) 22.76
set column(outn) 26.5
set column(vss) -44.5

# A strip's own metal2 stub, down to an NMOS track or up to a PMOS track
proc stub {side x net} {
    if {$side eq "n"} { set y [expr {$::yN + 0.725}] } else { set y [expr {$::yP + 1.085}] }
    set t $::track($side,$net)
    via1 $x $y v v
    vwire m2 $x $y $t 0.26
    via2 $x $t v
}

# NMOS row: reference diode and phase buffers, then the switches mirrored about x = 0
set xMR -20.83
set xBuf {-17.4 -15.82 -14.24 -12.66}
nmos MR $xMR 1 2
foreach name {MI1N MI2N MI3N MI4N} x $xBuf { nmos $name $x 0.5 0.15 [expr {$name eq "MI4N"}] }
set nswitch {
    MOPN -6.32 s2 outp ap
    MAPN -4.74 s1 ap vcm
    MBP -3.16 s1 ib bp
    MCP -1.58 s2 bp cmc
    MCN 0 s2 cmc bn
    MBN 1.58 s1 bn ib
    MANN 3.16 s1 vcm an
    MONN 4.74 s2 an outn
}
foreach {name x g left right} $nswitch {
    nmos $name $x 0.5 0.15 [expr {$name eq "MONN"}]
}

# PMOS row: phase buffers over their NMOS halves, output and VCM gates over theirs
set pswitch {
    MOPP -6.32 s2b outp ap
    MAPP -4.74 s1b ap vcm
    MANP 3.16 s1b vcm an
    MONP 4.74 s2b an outn
}
foreach name {MI1P MI2P MI3P MI4P} x $xBuf { pmos $name $x 1 [expr {$name eq "MI4P"}] }
foreach {name x g left right} $pswitch {
    pmos $name $x 0.5 [expr {$name in {MAPP MONP}}]
}

# vss and vdd rails, which cover the guard sides
rect m1 -44.7 [expr {$yN - 1.2}] 6.6 [expr {$yN + 0.2}]
rect m1 -17.66 [expr {$yP + 2.1}] 6.6 [expr {$yP + 3.5}]

# The shorter switch PMOS guards reach the vdd rail through a step
rect m1 -6.435 [expr {$yP + 1.6}] -3.045 [expr {$yP + 2.2}]
rect m1 3.045 [expr {$yP + 1.6}] 6.435 [expr {$yP + 2.2}]

# Reference diode: source to vss, gate to drain
set s [strip $xMR 2 0]
rect m1 [expr {$s - 0.115}] [expr {$yN - 0.115}] [expr {$s + 0.115}] [expr {$yN + 0.6}]
set d [strip $xMR 2 1]
rect m1 [expr {$d - 0.3}] [expr {$yN + 1.4}] [expr {$d + 0.25}] [expr {$yN + 1.865}]
via1 $d [expr {$yN + 0.975}] v v
vwire m2 $d [expr {$yN + 0.975}] $track(n,ib) 0.26
via2 $d $track(n,ib) v

# Phase buffers: sources to the rails, one gate line through both rows, drains up a metal4 column
foreach x $xBuf in {ph1b ph1 ph2b ph2} out {s1 s1b s2 s2b} {
    set s [strip $x 0.15 0]
    rect m1 [expr {$s - 0.115}] [expr {$yN - 0.115}] [expr {$s + 0.115}] [expr {$yN + 0.6}]
    rect m1 [expr {$s - 0.115}] [expr {$yP + 1.7}] [expr {$s + 0.115}] [expr {$yP + 2.31}]
    set g [gate $x 0.15]
    rect m1 [expr {$g - 0.145}] [expr {$yN + 1.135}] [expr {$g + 0.145}] [expr {$yP + 0.63}]
    via1 $g $gtrack($in) v h
    hwire m2 $gtrack($in) -22 $g
    set d [strip $x 0.15 1]
    set column($out) $d
    foreach y [list [expr {$yN + 0.725}] [expr {$yP + 1.335}]] {
        via1 $d $y v v
        via2 $d $y v
        box2 m3 $d $y 0.25 0.25
        via3 $d $y
    }
    vwire m4 $d [expr {$yN + 0.725}] [expr {$yP + 1.335}]
    via2 $d $gtrack($out) h
    box2 m3 $d $gtrack($out) 0.25 0.25
    via3 $d $gtrack($out)
}

# Switch gates: NMOS up and PMOS down to their gate tracks
foreach {name x g left right} $nswitch {
    set xg [gate $x 0.15]
    rect m1 [expr {$xg - 0.145}] [expr {$yN + 1.135}] [expr {$xg + 0.145}] [expr {$gtrack($g) + 0.18}]
    via1 $xg $gtrack($g) v h
}
foreach {name x g left right} $pswitch {
    set xg [gate $x 0.15]
    rect m1 [expr {$xg - 0.145}] [expr {$gtrack($g) - 0.18}] [expr {$xg + 0.145}] [expr {$yP + 0.63}]
    via1 $xg $gtrack($g) v h
}
# Gate tracks run on past the right half as far as on the left, so both halves see the same crossings
foreach net {s1 s2 s1b s2b} { hwire m2 $gtrack($net) $column($net) 11.5 }

# Switch sources and drains to their tracks
foreach {name x g left right} $nswitch {
    stub n [strip $x 0.15 0] $left
    stub n [strip $x 0.15 1] $right
}
foreach {name x g left right} $pswitch {
    stub p [strip $x 0.15 0] $left
    stub p [strip $x 0.15 1] $right
}

# Metal3 tracks, each from its leftmost to its rightmost landing
proc span {side net xs} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.21}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.21}]
    hwire m3 $::track($side,$net) $x1 $x2 0.34
}
span n ap [list $column(ap) -5.31 -4.17]
span n an [list 4.17 5.31 $column(an)]
span n bp [list $column(bp) -2.15 -1.01]
span n bn [list 1.01 2.15 $column(bn)]
span n vcm [list -3.73 3.73]
span n ib [list $column(ib) [strip $xMR 2 1] 8.5]
span n outp [list $column(outp) -5.75]
span n outn [list 5.75 $column(outn)]
span n cmc [list $column(cmcl) $column(cmcr)]
span p ap [list $column(ap) -5.31 -4.17]
span p an [list 4.17 5.31 $column(an)]
span p vcm [list -3.73 3.73]
span p outp [list $column(outp) -5.75]
span p outn [list 5.75 $column(outn)]

# Capacitor row: CR, then CHP CSP CL CSN CHN mirrored about x = 0
set yC 16.5
device CR cap_mim_m3_1 -42.52 $yC "w 10 l 10"
device CHP cap_mim_m3_1 -29.36 $yC "w 5 l 5"
device CSP cap_mim_m3_1 -12.6 $yC "w 5 l 5"
device CL cap_mim_m3_1 -4.43 $yC "w 7 l 7"
device CSN cap_mim_m3_1 5.74 $yC "w 5 l 5"
select cell CSN
sideways
device CHN cap_mim_m3_1 22.5 $yC "w 5 l 5"
select cell CHN
sideways

# Plate columns down to the tracks
set top [expr {$yC + 1.0}]
foreach {net column_name lands} {
    ib ib {n}
    outp outp {n p}
    cmc cmcl {n}
    ap ap {n p}
    bp bp {n}
    cmc cmc {n}
    vcm vcm {n p}
    bn bn {n}
    an an {n p}
    cmc cmcr {n}
    outn outn {n p}
} {
    set x $column($column_name)
    set y1 [expr {$net eq "vcm" ? $track(p,vcm) : $top}]
    vwire m4 $x $y1 $track(n,$net)
    foreach side $lands { via3 $x $track($side,$net) }
}

# CR and CL bottom plates to vss over the capacitor row
set yV [expr {$yC + 11.4}]
hwire m4 $yV $column(vss) 4.41 0.5
vwire m4 -30.92 [expr {$yC + 9.5}] $yV 0.48
vwire m4 4.17 [expr {$yC + 6.5}] $yV 0.48
vwire m4 $column(vss) [expr {$yN - 0.5}] $yV 0.5
via3 $column(vss) [expr {$yN - 0.5}]
via2 $column(vss) [expr {$yN - 0.5}] h
box2 m3 $column(vss) [expr {$yN - 0.5}] 0.25 0.25
via1 $column(vss) [expr {$yN - 0.5}] h h

# Ports in the schematic's order
set index 0
foreach {name layer x y} [list \
    vdd m1 -14 [expr {$yP + 2.8}] \
    vss m1 -30 [expr {$yN - 0.5}] \
    outp m3 -20 $track(n,outp) \
    outn m3 20 $track(n,outn) \
    vcm m3 0 $track(n,vcm) \
    cmc m3 -10 $track(n,cmc) \
    ib m3 -30 $track(n,ib) \
    ph1 m2 -21.5 $gtrack(ph1) \
    ph1b m2 -21.5 $gtrack(ph1b) \
    ph2 m2 -21.5 $gtrack(ph2) \
    ph2b m2 -21.5 $gtrack(ph2b) \
] {
    incr index
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

select top cell
file mkdir build/gds
gds write build/gds/cmfb.gds
puts "cmfb: wrote build/gds/cmfb.gds"
