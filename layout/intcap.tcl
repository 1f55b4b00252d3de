# Integrator capacitor network layout

drc off
load intcap -silent
select top cell
erase

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc box2 {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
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

# Device lists: name, width, left strip, gate and right strip nets
set nlist {}
set plist {}
proc nfet {name w left gate right} { lappend ::nlist [list $name $w $left $gate $right] }
proc pfet {name w left gate right} { lappend ::plist [list $name $w $left $gate $right] }

# Gates as in the schematic's subcircuits
proc inverter {name a y {wn 1} {wp 2}} {
    nfet ${name}N $wn vss $a $y
    pfet ${name}P $wp vdd $a $y
}
proc buffer {in} {
    inverter MB${in}A $in ${in}_b 0.5 1
    inverter MB${in}B ${in}_b ${in}_t 0.5 1
}
proc nand2 {name a b y} {
    nfet ${name}NA 1 $y $a ${y}_x
    nfet ${name}NB 1 ${y}_x $b vss
    pfet ${name}PA 1 vdd $a $y
    pfet ${name}PB 1 $y $b vdd
}
proc nand3 {name a b c y} {
    nfet ${name}NA 1.5 $y $a ${y}_x
    nfet ${name}NB 1.5 ${y}_x $b ${y}_z
    nfet ${name}NC 1.5 ${y}_z $c vss
    pfet ${name}PA 1 vdd $a $y
    pfet ${name}PB 1 $y $b vdd
    pfet ${name}PC 1 vdd $c $y
}
proc nor2 {name a b y} {
    nfet ${name}NA 0.5 vss $a $y
    nfet ${name}NB 0.5 $y $b vss
    pfet ${name}PA 2 vdd $a ${y}_x
    pfet ${name}PB 2 ${y}_x $b $y
}

# Switches of one half, from the inputs towards the centre line
proc switches {side} {
    set o [expr {$side eq "p" ? "n" : "p"}]
    set in [expr {$side eq "p" ? "vinp" : "vinn"}]
    set sw [expr {$side eq "p" ? "vinn" : "vinp"}]
    set S [string toupper $side]
    set list {}
    foreach {name a b g w} [list \
        SIN $in a5$side gin 4 \
        SSW $sw a5$side gsw 4 \
        SHF vcm a5$side ghf 4 \
        REF {} {} {} {} \
        S5C vcm t5$side gcm 4 \
        S5S t5$side sum$side gsum 8 \
        SR sum$side out$side gsr 4 \
        SI out$side o4$side gsi 4 \
        S9 vcm s4$side g9 4 \
        S10 vcm o4$side g10 4 \
        S11 sum$o s4$side g11 8] {
        if {$name eq "REF"} {
            # VRP by PMOS and VRN by NMOS, their gates crossed between the halves
            set gp [expr {$side eq "p" ? "ga_b" : "gb_b"}]
            set gn [expr {$side eq "p" ? "gb" : "ga"}]
            lappend list n MRFN$S 2 vrn $gn a5$side
            lappend list p MRFP${S}1 3 vrp $gp a5$side
            lappend list p MRFP${S}2 3 vrp $gp a5$side
            continue
        }
        for {set k 0} {$k < $w / 4} {incr k} {
            lappend list n M$name$S${k}N 4 $a $g $b
            lappend list p M$name$S${k}P 4 $a ${g}_b $b
        }
    }
    return $list
}

# Rows from the left: buffers and two gates, p switches, the other gates, n switches in mirror
# order, buffers and two gates. The switch blocks sit under the capacitor array's sides.
foreach in {swap half rst inv0 inv1 inv2} { buffer $in }
nor2 GNSH swap_t half_t nsh
nand2 GS10B inv0_t ph1d_t g10y
foreach {kind name w left gate right} [switches p] { ${kind}fet $name $w $left $gate $right }
buffer db
nand2 GIN ph1d_t nsh gin_b
inverter DIN gin_b gin
nand2 GSW ph1d_t swap_t gsw_b
inverter DSW gsw_b gsw
nand2 GHF ph1d_t half_t ghf_b
inverter DHF ghf_b ghf
inverter DCMB ph1_t gcm_b
# The second top-plate driver's PMOS is two 1 um devices, so that the PMOS row has an even count
# and its gate contacts fall halfway between those of the NMOS row.
nfet DCMN 1 vss gcm_b gcm
pfet DCMP1 1 vdd gcm_b gcm
pfet DCMP2 1 gcm gcm_b vdd
nand2 GSUM ph2_t ref_en_t gsum_b
inverter DSUM gsum_b gsum
nand3 GA ph2d_t ref_en_t d_t ga_b
inverter DA ga_b ga
nand3 GB ph2d_t ref_en_t db_t gb_b
inverter DB gb_b gb
nor2 GSR rst_t inv1_t gsr_b
inverter DSR gsr_b gsr
nand2 GSI inv0_t ph2d_t gsi_b
inverter DSI gsi_b gsi
nor2 GS9 g9x inv0_b g9
inverter DS9 g9 g9_b
nand2 GS10 g10x g10y g10
inverter DS10 g10 g10_b
nand2 GS11 inv2_t ph2_t g11_b
inverter DS11 g11_b g11
set mirrored {}
foreach {kind name w left gate right} [switches n] {
    set mirrored [linsert $mirrored 0 [list $kind $name $w $right $gate $left]]
}
foreach item $mirrored {
    lassign $item kind name w left gate right
    ${kind}fet $name $w $left $gate $right
}
nor2 GS9A ph1_t ph2_t g9x
nand2 GS10A inv2_t ph2d_t g10x
foreach in {ph1 ph1d ph2 ph2d ref_en d} { buffer $in }

# Both rows are centred on x = 0. With 97 NMOS and 100 PMOS devices the PMOS gate contacts fall
# halfway between the NMOS ones, so the gate stubs of the two rows never meet.
set pitch 1.58
set xN0 [expr {-[llength $nlist] * $pitch / 2.0}]
set xP0 [expr {-[llength $plist] * $pitch / 2.0}]

# Pins: n and p for source and drain tracks, g for gate tracks
set pins {}
proc pin {band net x} { lappend ::pins [list $band $net $x] }

# SR's output strip takes no track of its own. It joins the neighbouring SI strip of the same net on a
# short metal2 jumper, because a stub beside SR's summing-node stub adds to C3.
proc jumped {name net} { expr {[string match MSR* $name] && [string match out* $net]} }
proc jumper {x y sx} {
    set nx [expr {$sx < $x + 0.79 ? $sx - 1.14 : $sx + 1.14}]
    via1 $sx $y v v
    hwire m2 $y $sx $nx 0.26
}
foreach row {n p} list [list $nlist $plist] x0 [list $xN0 $xP0] rail {vss vdd} {
    set k 0
    foreach dev $list {
        lassign $dev name w left gate right
        set x [expr {$x0 + $k * $pitch}]
        foreach net [list $left $right] sx [list [expr {$x + 0.57}] [expr {$x + 1.01}]] {
            if {$net ne $rail && ![jumped $name $net]} { pin $row $net $sx }
        }
        pin g $gate [expr {$x + 0.79}]
        incr k
    }
}

# Capacitor array: 8 by 6 units of 4.925 um, the outer ring dummies. The row pitch leaves room for
# the channel's empty tracks.
set unit 4.925
set pitchX 6.595
set pitchY 21.6
set ax0 [expr {-(7 * $pitchX + $unit) / 2.0}]
set ax1 [expr {-$ax0}]
set layout {
    {C5P C3P C4P C4N C3N C5N}
    {C4P C5P C3P C3N C5N C4N}
    {C4N C5N C3N C3P C5P C4P}
    {C5N C3N C4N C4P C3P C5P}
}
array set plates {
    C5P {t5p a5p} C3P {sump outp} C4P {s4p o4p}
    C5N {t5n a5n} C3N {sumn outn} C4N {s4n o4n}
}
# Track order in each channel. The summing nodes and C5's top plates lie farthest from the row above,
# so that no other plate's stub crosses them, between two grounded shield tracks. C4's summing plates
# lie between shield tracks of their own, because their coupling to C4's output plates adds to C4 and
# their coupling to the outputs enters the inversion. In reset the OTA runs in unity feedback, and
# every plate that couples into an output or summing node loads it, so an empty track (gap) parts
# those nodes from their neighbours.
set order {o4p gap outp gap a5p a5n gap outn gap o4n shield s4p s4n shield t5p gap sump gap sumn gap t5n shield}

# Array buses on a 0.84 um grid: C5's top plate and the summing node nearest the array, between
# grounded shield columns, C4's summing plate between two more, and the other plates beyond a gap.
# The buses run the array's full height, so C5's bottom plate stands four pitches clear of the output.
# Moving the summing-node and output buses out as well cost 0.2% of C5/C3 in the step.
set columns {}
set shields {}
foreach side {p n} sign {-1 1} {
    foreach {net k} [list shield -1 t5$side 0 sum$side 1 shield 3 s4$side 4 shield 5 o4$side 7 out$side 10 a5$side 14] {
        set x [expr {$sign * ($ax1 + 2.4 + 0.84 * $k)}]
        lappend columns $x
        if {$net eq "shield"} { lappend shields $x } else { set column($net) $x }
    }
}

# One metal4 column for every net in more than one band, on a 0.84 um grid near its pins
foreach p $pins {
    lassign $p band net x
    dict lappend bands $net $band
    dict lappend xs $net $x
}
set buses $columns

# Logic columns stay off the spans of C5's top-plate tracks, which float between the phases and would
# carry a gate's edge into the summing node.
set keepout {}
foreach net {t5p t5n} {
    set list [concat [dict get $xs $net] $column($net)]
    lappend keepout [list [expr {[tcl::mathfunc::min {*}$list] - 1.5}] [expr {[tcl::mathfunc::max {*}$list] + 1.5}]]
}
set vsscolumn [expr {$xN0 - 2.0}]
lappend columns $vsscolumn
foreach net [lsort [dict keys $bands]] {
    set used [lsort -unique [dict get $bands $net]]
    if {[info exists column($net)]} {
        foreach band $used { pin $band $net $column($net) }
        continue
    }
    if {[llength $used] < 2} continue
    set list [dict get $xs $net]
    set mid [expr {([tcl::mathfunc::min {*}$list] + [tcl::mathfunc::max {*}$list]) / 2.0}]
    set best {}
    for {set k 0} {$k < 200} {incr k} {
        foreach sign {1 -1} {
            set x [expr {0.42 + 0.84 * (round(($mid - 0.42) / 0.84) + $sign * $k)}]
            set free 1
            foreach c $columns { if {abs($c - $x) < 0.8} { set free 0; break } }
            foreach c $buses { if {abs($c - $x) < 3.0} { set free 0; break } }
            foreach zone $keepout { if {$x > [lindex $zone 0] && $x < [lindex $zone 1]} { set free 0 } }
            if {$free && $best eq {}} { set best $x }
        }
        if {$best ne {}} break
    }
    set column($net) $best
    lappend columns $best
    foreach band $used { pin $band $net $best }
}

# Tracks by the left-edge rule: each net takes the lowest track free over its span
proc tracks {band} {
    foreach p $::pins {
        lassign $p b net x
        if {$b ne $band} continue
        if {[info exists lo($net)]} {
            set lo($net) [expr {min($lo($net), $x)}]
            set hi($net) [expr {max($hi($net), $x)}]
        } else {
            set lo($net) $x
            set hi($net) $x
        }
    }
    set spans {}
    # every track is at least 1.2 um long, for the metal area rule
    foreach net [array names lo] {
        set mid [expr {($lo($net) + $hi($net)) / 2.0}]
        lappend spans [list $net [expr {min($lo($net), $mid - 0.35)}] [expr {max($hi($net), $mid + 0.35)}]]
    }
    set ends {}
    set first 0
    if {[info exists ::fixed($band)]} {
        foreach group $::fixed($band) {
            foreach net $group {
                if {![info exists lo($net)]} continue
                set ::track($band,$net) $first
                set mid [expr {($lo($net) + $hi($net)) / 2.0}]
                set ::span($band,$net) [list [expr {min($lo($net), $mid - 0.35) - 0.25}] [expr {max($hi($net), $mid + 0.35) + 0.25}]]
                unset lo($net)
            }
            incr first
        }
        incr first

        # The summing-node tracks span the same width mirrored, so that every logic column crossing
        # one crosses the other.
        if {[info exists ::span($band,sump)] && [info exists ::span($band,sumn)]} {
            lassign $::span($band,sump) a1 a2
            lassign $::span($band,sumn) b1 b2
            set x1 [expr {min($a1, -$b2)}]
            set x2 [expr {max($a2, -$b1)}]
            set ::span($band,sump) [list $x1 $x2]
            set ::span($band,sumn) [list [expr {-$x2}] [expr {-$x1}]]
        }
        set kept {}
        foreach span $spans { if {[info exists lo([lindex $span 0])]} { lappend kept $span } }
        set spans $kept
    }
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $x1 - 1.2} { incr t }
        if {$t == [llength $ends]} { lappend ends $x2 } else { lset ends $t $x2 }
        set ::track($band,$net) [expr {$first + $t}]
        set ::span($band,$net) [list [expr {$x1 - 0.25}] [expr {$x2 + 0.25}]]
    }
    return [expr {$first + [llength $ends]}]
}

# The plate nets take the tracks nearest the rows, p and n sharing one where their spans allow,
# and each summing node lies between two fixed levels. A free track then parts them from the logic.
# Empty tracks beside the summing nodes here would unload them in reset, but they moved the residue
# of the drawn integrator by up to 3 LSB13 at ff_hot.
set fixed(n) {{t5p t5n} vcm sump vrn sumn vinp {s4p s4n} vinn {o4p o4n} {outp outn} {a5p a5n}}
set fixed(p) {{t5p t5n} vcm sump vrp sumn vinp {s4p s4n} vinn {o4p o4n} {outp outn} {a5p a5n}}
set count(n) [tracks n]
set count(g) [tracks g]
set count(p) [tracks p]
puts "intcap: [llength $nlist] NMOS, [llength $plist] PMOS, tracks $count(n) n, $count(g) g, $count(p) p"

# Heights: NMOS row at y = 0, gate band, PMOS row, its tracks, then the array
set yN 0
set yG0 5.9
set yP [expr {$yG0 + 0.6 * ($count(g) - 1) + 0.9}]
set yA [expr {$yP + 7.2 + 0.7 * ($count(p) - 1) + 3.0}]
proc ytrack {band t} {
    switch $band {
        n { expr {-1.8 - 0.7 * $t} }
        g { expr {$::yG0 + 0.6 * $t} }
        p { expr {$::yP + 7.2 + 0.7 * $t} }
    }
}
proc yof {band net} { ytrack $band $::track($band,$net) }

# SR's source and drain carry metal1 only over the lowest fifth of their strips, where the stubs
# land, which halves the coupling between C3's plates through the device.
proc contacts {name} { expr {[string match MSR* $name] ? "viasrc +20 viadrn +20" : ""} }

# NMOS row
set k 0
foreach dev $nlist {
    lassign $dev name w left gate right
    set x [expr {$xN0 + $k * $pitch}]
    set last [expr {$k == [llength $nlist] - 1}]
    device $name nfet_01v8 $x $yN "w $w l 0.15 nf 1 guard 1 botc 0 viagl 100 grc $last viagr [expr {100 * $last}] [contacts $name]"
    foreach net [list $left $right] sx [list [expr {$x + 0.57}] [expr {$x + 1.01}]] {
        if {$net eq "vss"} {
            rect m1 [expr {$sx - 0.115}] [expr {$yN - 0.115}] [expr {$sx + 0.115}] [expr {$yN + 0.6}]
        } elseif {[jumped $name $net]} {
            jumper $x [expr {$yN + 0.725}] $sx
        } else {
            set yt [yof n $net]
            via1 $sx [expr {$yN + 0.725}] v v
            vwire m2 $sx [expr {$yN + 0.725}] $yt 0.26
            via2 $sx $yt v
        }
    }
    set gx [expr {$x + 0.79}]
    set yt [yof g $gate]
    rect m1 [expr {$gx - 0.145}] [expr {$yN + $w + 0.635}] [expr {$gx + 0.145}] [expr {$yt + 0.18}]
    via1 $gx $yt v h
    incr k
}
rect m1 [expr {$xN0 - 0.3}] [expr {$yN - 1.2}] [expr {-$xN0 + 0.3}] [expr {$yN + 0.2}]

# PMOS row; the shorter devices reach the vdd rail through a fill over their top guard side
set k 0
foreach dev $plist {
    lassign $dev name w left gate right
    set x [expr {$xP0 + $k * $pitch}]
    set last [expr {$k == [llength $plist] - 1}]
    device $name pfet_01v8 $x $yP "w $w l 0.15 nf 1 guard 1 topc 0 viagl 100 grc $last viagr [expr {100 * $last}] [contacts $name]"
    if {$w < 4} { rect m1 $x [expr {$yP + $w + 1.195}] [expr {$x + $pitch}] [expr {$yP + 5.3}] }
    foreach net [list $left $right] sx [list [expr {$x + 0.57}] [expr {$x + 1.01}]] {
        if {$net eq "vdd"} {
            rect m1 [expr {$sx - 0.115}] [expr {$yP + $w + 0.7}] [expr {$sx + 0.115}] [expr {$yP + $w + 1.31}]
        } elseif {[jumped $name $net]} {
            jumper $x [expr {$yP + 1.085}] $sx
        } else {
            set yt [yof p $net]
            via1 $sx [expr {$yP + 1.085}] v v
            vwire m2 $sx [expr {$yP + 1.085}] $yt 0.26
            via2 $sx $yt v
        }
    }
    set gx [expr {$x + 0.79}]
    set yt [yof g $gate]
    rect m1 [expr {$gx - 0.145}] [expr {$yt - 0.18}] [expr {$gx + 0.145}] [expr {$yP + 0.63}]
    via1 $gx $yt v h
    incr k
}
rect m1 [expr {$xP0 - 0.3}] [expr {$yP + 5.2}] [expr {-$xP0 + 0.3}] [expr {$yP + 6.6}]

# Tracks
foreach key [array names span] {
    lassign [split $key ,] band net
    lassign $span($key) x1 x2
    if {$band eq "g"} { hwire m2 [yof $band $net] $x1 $x2 } else { hwire m3 [yof $band $net] $x1 $x2 0.34 }
}

# Array: rows 0 and 5 and columns 0 and 7 are dummies
proc unitx {c} { expr {$::ax0 + $c * $::pitchX} }
proc unity {r} { expr {$::yA + $r * $::pitchY} }
proc capunit {x y} {
    rect mimcap $x $y [expr {$x + $::unit}] [expr {$y + $::unit}]
    rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $::unit - 0.2}] [expr {$y + $::unit - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $::unit - 0.195}] [expr {$y + $::unit - 0.195}]
}
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set x [unitx $c]
        set y [unity $r]
        rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $unit + 0.14}] [expr {$y + $unit + 0.14}]
        capunit $x $y
    }
}

# Dummy ring: one metal3 ring under the dummies, each dummy's top plate tied to it beside the unit
set xl [expr {[unitx 0] - 1.34}]
set xr [expr {[unitx 7] + $unit + 1.34}]
set yb [expr {[unity 0] - 1.34}]
set yt [expr {[unity 5] + $unit + 1.34}]
rect m3 $xl $yb $xr [expr {[unity 0] + $unit + 0.14}]
rect m3 $xl [expr {[unity 5] - 0.14}] $xr $yt
rect m3 $xl $yb [expr {[unitx 0] + $unit + 0.14}] $yt
rect m3 [expr {[unitx 7] - 0.14}] $yb $xr $yt
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        if {$r > 0 && $r < 5 && $c > 0 && $c < 7} continue
        set xm [expr {[unitx $c] + $unit / 2.0}]
        set ym [expr {[unity $r] + $unit / 2.0}]
        if {$r == 0} {
            set tx $xm; set ty [expr {[unity 0] - 0.7}]
        } elseif {$r == 5} {
            set tx $xm; set ty [expr {[unity 5] + $unit + 0.7}]
        } elseif {$c == 0} {
            set tx [expr {[unitx 0] - 0.7}]; set ty $ym
        } else {
            set tx [expr {[unitx 7] + $unit + 0.7}]; set ty $ym
        }
        rect m4 [expr {min($xm, $tx) - 0.3}] [expr {min($ym, $ty) - 0.3}] [expr {max($xm, $tx) + 0.3}] [expr {max($ym, $ty) + 0.3}]
        via3 $tx $ty
    }
}

# Active units: the bottom plate runs down on metal3 and the top plate on metal4 into the channel
# below the row, where each plate net has its own metal2 track out to its bus.
for {set row 0} {$row < 4} {incr row} {
    set r [expr {$row + 1}]
    set y [unity $r]
    set names [lindex $layout [expr {3 - $row}]]
    for {set c 1} {$c < 7} {incr c} {
        lassign $plates([lindex $names [expr {$c - 1}]]) tnet bnet
        set x [unitx $c]
        foreach net [list $tnet $bnet] kind {top bottom} {
            set t [lsearch $order $net]
            set yt [expr {$y - 1.7 - 0.6 * $t}]
            if {$kind eq "top"} {
                set sx [expr {$x + 4.1}]
                vwire m4 $sx [expr {$y + 2.0}] $yt 0.4
                via3 $sx $yt
                box2 m3 $sx $yt 0.25 0.25
            } else {
                set sx [expr {$x + 0.8}]
                vwire m3 $sx [expr {$y - 0.14}] $yt 0.4
            }
            via2 $sx $yt h
            set xb $column($net)
            hwire m2 $yt $sx $xb
            via2 $xb $yt h
            box2 m3 $xb $yt 0.25 0.25
            via3 $xb $yt
        }
    }
}

# Shield tracks across every channel, tied to the dummy ring and to the shield columns, which run from
# the summing nodes' lowest track landing to the top channel
set yshield0 [tcl::mathfunc::min {*}[lmap net {t5p sump sumn} {yof n $net}]]
foreach t [lsearch -all $order shield] {
    for {set r 1} {$r < 5} {incr r} {
        set yt [expr {[unity $r] - 1.7 - 0.6 * $t}]
        hwire m2 $yt [tcl::mathfunc::min {*}$shields] [tcl::mathfunc::max {*}$shields]
        foreach x $shields {
            via2 $x $yt h
            box2 m3 $x $yt 0.25 0.25
            via3 $x $yt
        }
        foreach sign {-1 1} {
            set x [expr {$sign * ($ax1 + 2.4 - 0.84)}]
            rect m3 [expr {min($sign * $xr, $x)}] [expr {$yt - 0.25}] [expr {max($sign * $xr, $x)}] [expr {$yt + 0.25}]
        }
    }
}
set ytop [expr {[unity 4] - 1.7 - 0.6 * [lsearch $order shield]}]
foreach x $shields { vwire m4 $x $yshield0 $ytop }

# Metal4 columns, from the lowest to the highest landing of each net
foreach net [array names column] {
    set x $column($net)
    set ys {}
    foreach band {n g p} {
        if {![info exists track($band,$net)]} continue
        set y [yof $band $net]
        lappend ys $y
        if {$band eq "g"} {
            via2 $x $y h
            box2 m3 $x $y 0.25 0.25
        }
        via3 $x $y
    }
    set t [lsearch $order $net]
    if {$t >= 0} { lappend ys [expr {[unity 4] - 1.7 - 0.6 * $t}] }
    vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Dummy ring to the vss rail, past the left end of the rows
set x $vsscolumn
set yv [expr {$yN - 0.5}]
vwire m4 $x $yv [expr {[unity 0] - 0.7}]
rect m3 [expr {$x - 0.3}] [expr {[unity 0] - 0.9}] $xl [expr {[unity 0] - 0.5}]
via3 $x [expr {[unity 0] - 0.7}]
rect m1 [expr {$x - 0.3}] [expr {$yN - 1.2}] $xN0 [expr {$yN + 0.2}]
via3 $x $yv
box2 m3 $x $yv 0.25 0.25
via2 $x $yv h
via1 $x $yv h h

# Ports in the schematic's order, on their own tracks and rails
set index 0
foreach name {vdd vss vinp vinn vrp vrn vcm sump sumn outp outn ph1 ph1d ph2 ph2d rst inv0 inv1 inv2 swap half ref_en d db} {
    incr index
    if {$name eq "vdd"} {
        set layer m1; set x 0; set y [expr {$yP + 5.9}]
    } elseif {$name eq "vss"} {
        set layer m1; set x 0; set y [expr {$yN - 0.5}]
    } elseif {[info exists track(g,$name)] && ![info exists track(n,$name)]} {
        set layer m2; set x [expr {[lindex $span(g,$name) 0] + 0.1}]; set y [yof g $name]
    } elseif {[info exists track(n,$name)]} {
        set layer m3; set x [expr {[lindex $span(n,$name) 0] + 0.1}]; set y [yof n $name]
    } else {
        set layer m3; set x [expr {[lindex $span(p,$name) 0] + 0.1}]; set y [yof p $name]
    }
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

select top cell
file mkdir build/gds
gds write build/gds/intcap.gds
puts "intcap: wrote build/gds/intcap.gds"
