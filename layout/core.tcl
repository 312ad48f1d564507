# napquad core layout, drawn from the kit's device generators
# Run in the output folder: magic -dnull -noconsole -rcfile <sky130A.magicrc> core.tcl

# values still open
set rs_length 236.8
set rs_segments 8
set cd_size 5.0

set rpb_length 300
set rpb_segments 10
set r_length 202

drc off
units internal
snap internal
cellname rename (UNNAMED) core
load core

# drawing primitives, coordinates in um

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc via1 {x y} { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square metal2 $x $y 0.2; square metal3 $x $y 0.2; square via2 $x $y 0.14 }
proc via3 {x y} { square metal3 $x $y 0.22; square metal4 $x $y 0.22; square via3 $x $y 0.16 }

# mcon onto a locali tap ring, with metal1 around it
proc tapcon {x y} { square mcon $x $y 0.085; rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}] }

# device placement: the generators draw every device centred on its origin
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {($x1 + $x2) % 2 || ($y1 + $y2) % 2} { error "$name: bounding box is not centred on the grid" }
    move to [expr {$x1 + [u $x] - ($x1 + $x2) / 2}] [expr {$y1 + [u $y] - ($y1 + $y2) / 2}]
    select clear
}

# tracks
# A group is a stack of metal3 slots; every slot holds one or more nets whose
# tracks must not overlap in x. Tracks are painted at the end over the span
# that their stubs and spines have touched.

proc group {name y0 slots} {
    set y [expr {$y0 + 0.4}]
    foreach slot $slots {
        foreach net $slot {
            set ::track($name,$net) $y
        }
        set y [expr {$y + 0.8}]
    }
    return [expr {$y + 0.0}]
}

proc touch {name net x} {
    if {![info exists ::track($name,$net)]} { error "no track $net in $name" }
    if {[info exists ::span($name,$net)]} {
        lassign $::span($name,$net) lo hi
        set ::span($name,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set ::span($name,$net) [list $x $x]
    }
}

# metal2 from a via1 at (x, y) to the net's track
proc stub {x y name net} {
    via1 $x $y
    set net [trackname $name $net]
    set ty $::track($name,$net)
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $ty
    via2 $x $ty
    touch $name $net $x
}

proc trackname {name net} {
    if {[info exists ::track($name,$net)]} { return $net }
    if {[info exists ::alias($net)] && [info exists ::track($name,$::alias($net))]} { return $::alias($net) }
    error "no track $net in $name"
}

proc spine {net x names} {
    set ys {}
    foreach name $names {
        set key [trackname $name $net]
        lappend ys $::track($name,$key)
        via3 $x $::track($name,$key)
        touch $name $key $x
    }
    rect metal4 [expr {$x - 0.22}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.22}] [tcl::mathfunc::max {*}$ys]
    lappend ::spines [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $net]
}

set ::spines {}

proc tracks {} {
    foreach key [array names ::span] {
        lassign [split $key ,] name net
        lassign $::span($key) lo hi
        if {$hi - $lo < 0.6} { set hi [expr {$lo + 0.6}] }
        set y $::track($key)
        rect metal3 [expr {$lo - 0.25}] [expr {$y - 0.2}] [expr {$hi + 0.25}] [expr {$y + 0.2}]
    }
    set all {}
    foreach key [array names ::span] {
        lassign $::span($key) lo hi
        lappend all [list $::track($key) $lo $hi $key]
    }
    clash $all 1.0 tracks
    clash $::spines 0.5 spines
}

# parallel wires under 0.75 um apart must not overlap along their length
proc clash {wires clearance kind} {
    set all [lsort -real -index 0 $wires]
    set n [llength $all]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $all $i] at0 lo0 hi0 name0
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $all $j] at1 lo1 hi1 name1
            if {$at1 - $at0 > 0.75} break
            if {$lo1 < $hi0 + $clearance && $lo0 < $hi1 + $clearance} { error "$kind $name0 and $name1 collide at $at0" }
        }
    }
}

# MOS geometry from the generator, relative to the device origin

proc mos {name device w l nf x y {flip 0} args} {
    set p [expr {$l + 0.29}]
    if {[string match nfet* $device]} { set ring [expr {$w / 2.0 + 0.87}]; set bar 0.16 } \
    else { set ring [expr {$w / 2.0 + 0.915}]; set bar 0.205 }
    set ::dev($name) [dict create x $x y $y w $w p $p nf $nf flip $flip bar $bar \
        xo [expr {$nf * $p / 2.0 + 0.655}] yo $ring]
    place $name $device $x $y w $w l $l nf $nf {*}$args
}

proc dget {name key} { return [dict get $::dev($name) $key] }

# source or drain strip k to a track, through the end away from the gate contact in use
proc sd {name k group net} {
    set d $::dev($name)
    set x [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d p]}]
    set edge [expr {[dict get $d w] / 2.0 - 0.16}]
    if {[dict get $d flip]} { set edge [expr {-$edge}] }
    stub $x [expr {[dict get $d y] + $edge}] $group $net
}

# gate finger f to a track; the via sits on the outer half of the gate contact bar
proc gate {name f group net} {
    set d $::dev($name)
    set x [expr {[dict get $d x] + ($f + 0.5 - [dict get $d nf] / 2.0) * [dict get $d p]}]
    set edge [expr {[dict get $d w] / 2.0 + [dict get $d bar] + 0.16}]
    if {![dict get $d flip]} { set edge [expr {-$edge}] }
    stub $x [expr {[dict get $d y] + $edge}] $group $net
}

# tap ring strap at the ring's side (side -1 left, 1 right), towards the gate side
proc strap {name side group net {sign 0}} {
    set d $::dev($name)
    set x [expr {[dict get $d x] + $side * ([dict get $d xo] - 0.085)}]
    set yo [dict get $d yo]
    if {$sign == 0} { set sign [expr {[dict get $d flip] ? 1 : -1}] }
    set yc [expr {[dict get $d y] + $sign * ($yo - 0.4)}]
    set yv [expr {[dict get $d y] + $sign * ($yo + 0.5)}]
    tapcon $x $yc
    rect metal1 [expr {$x - 0.145}] $yc [expr {$x + 0.145}] $yv
    stub $x $yv $group $net
}

# a row of single-finger units whose tap rings overlap; a unit is {name gate source drain}
proc row {device w l x0 y units sdgroup ggroup ring {flip 0}} {
    set p [expr {$l + 0.29}]
    set pitch [expr {2 * ($p / 2.0 + 0.655) - 0.17}]
    set x [expr {$x0 + $p / 2.0 + 0.655}]
    set names {}
    foreach unit $units {
        lassign $unit name g s d
        mos $name $device $w $l 1 $x $y $flip
        sd $name 0 $sdgroup $s
        sd $name 1 $sdgroup $d
        gate $name 0 $ggroup $g
        lappend names $name
        set x [expr {$x + $pitch}]
    }
    foreach name $names { strap $name -1 $ggroup $ring }
    strap [lindex $names end] 1 $ggroup $ring
    return [expr {$x - $pitch + $p / 2.0 + 0.655}]
}

proc dummies {prefix n net} {
    set units {}
    for {set i 0} {$i < $n} {incr i} { lappend units [list ${prefix}$i $net $net $net] }
    return $units
}

# n-well over a row of PFET units, so their wells merge
proc wellrow {x1 x2 name} {
    set y [dget $name y]
    set yo [expr {[dget $name yo] + 0.4}]
    rect nwell $x1 [expr {$y - $yo}] $x2 [expr {$y + $yo}]
}

# isolated p-well: deep n-well, n-well ring and strips, n-tap in the ring
# bottom (or top) edge. Returns the tap strip y.
proc island {x1 y1 x2 y2 strips tapside} {
    rect dnwell $x1 $y1 $x2 $y2
    rect pwell [expr {$x1 + 1.5}] [expr {$y1 + 1.5}] [expr {$x2 - 1.5}] [expr {$y2 - 1.5}]
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y1 + 1.5}]
    rect nwell [expr {$x1 - 0.5}] [expr {$y2 - 1.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x1 + 1.5}] [expr {$y2 + 0.5}]
    rect nwell [expr {$x2 - 1.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    foreach xs $strips { rect nwell [expr {$xs - 0.5}] $y1 [expr {$xs + 0.5}] $y2 }
    set yt [expr {$tapside < 0 ? $y1 + 0.5 : $y2 - 0.5}]
    rect nsd [expr {$x1 + 0.2}] [expr {$yt - 0.25}] [expr {$x2 - 0.2}] [expr {$yt + 0.25}]
    rect nsc [expr {$x1 + 0.4}] [expr {$yt - 0.085}] [expr {$x2 - 0.4}] [expr {$yt + 0.085}]
    rect locali [expr {$x1 + 0.3}] [expr {$yt - 0.085}] [expr {$x2 - 0.3}] [expr {$yt + 0.085}]
    rect mcon [expr {$x1 + 0.4}] [expr {$yt - 0.085}] [expr {$x2 - 0.4}] [expr {$yt + 0.085}]
    rect metal1 [expr {$x1 + 0.34}] [expr {$yt - 0.145}] [expr {$x2 - 0.34}] [expr {$yt + 0.145}]
    return $yt
}

# resistor bank: bars of one gencell; bar k of n sits at x0 + (k - (n-1)/2) * 0.83
proc bars {name x y l n} {
    set ::bank($name) [dict create x $x y $y l $l n $n]
    place $name res_high_po_0p35 $x $y l $l nx $n guard 1
}

proc barx {name k} {
    set d $::bank($name)
    return [expr {[dict get $d x] + ($k - ([dict get $d n] - 1) / 2.0) * 0.83}]
}

# via on the bar's head, end 1 top, -1 bottom
proc head {name k end group net} {
    set d $::bank($name)
    set y [expr {[dict get $d y] + $end * ([dict get $d l] / 2.0 + 1.6)}]
    stub [barx $name $k] $y $group $net
}

# tie both heads of an end bar to the bank's tap ring (side -1 left, 1 right)
proc tiebar {name k side} {
    set d $::bank($name)
    set x [barx $name $k]
    set xr [expr {$x + $side * 0.74}]
    foreach end {1 -1} {
        set y [expr {[dict get $d y] + $end * ([dict get $d l] / 2.0 + 1.6)}]
        tapcon $xr $y
        rect metal1 [expr {min($x, $xr) - 0.125}] [expr {$y - 0.145}] [expr {max($x, $xr) + 0.125}] [expr {$y + 0.145}]
    }
}

# automatic slot packing for short links (greedy, by left end)
proc pack {links} {
    set slots {}
    set ends {}
    foreach link [lsort -real -index 1 $links] {
        lassign $link net lo hi
        set placed 0
        for {set i 0} {$i < [llength $slots]} {incr i} {
            if {$lo - [lindex $ends $i] >= 1.5} {
                lset slots $i [concat [lindex $slots $i] [list $net]]
                lset ends $i $hi
                set placed 1
                break
            }
        }
        if {!$placed} { lappend slots [list $net]; lappend ends $hi }
    }
    return $slots
}

# ---------------------------------------------------------------- floorplan
# Left half: OTA1 (Z = N1). Right half: OTA2 (Z = N2). Between them the
# resistor bank, and above it one deep n-well with both input pairs.

set left0 14.0
set pitch_na 9.43
set half_width [expr {12 * $pitch_na + 0.17}]
set left1 [expr {$left0 + $half_width}]

set rs_n [expr {2 * $rs_segments + 2}]
set rpb_n [expr {2 * $rpb_segments + 2}]
set rs_l [expr {round($rs_length / $rs_segments * 200.0) / 200.0}]
set rpb_l [expr {round($rpb_length / $rpb_segments * 200.0) / 200.0}]
set rs_x [expr {$left1 + 1.5 + ($rs_n * 0.83 + 0.82) / 2.0}]
set rpb_x [expr {$rs_x + ($rs_n * 0.83 + 0.82) / 2.0 + 1.2 + ($rpb_n * 0.83 + 0.82) / 2.0}]
set right0 [expr {$rpb_x + ($rpb_n * 0.83 + 0.82) / 2.0 + 1.5}]
set right1 [expr {$right0 + $half_width}]
set middle [expr {($left1 + $right0) / 2.0}]

proc otanets {k} {
    if {$k == 1} { return [dict create Z N1 P N2 N VCM BIAS BO1] }
    return [dict create Z N2 P VCM N N1 BIAS BO2]
}

# ---------------------------------------------------------------- bottom channels and rows
set y [group pfc.g 0.0 {{1pb 2pb} {1pcas 2pcas} {1en 2en} {1vdd 2vdd}}]

set y_pfc [expr {$y + 1.415 + 0.75}]
set y [expr {$y_pfc + 1.415 + 0.3}]
# The output track runs between VDD and VSS, away from pb and ncas.
set y [group pfc.s $y {{1pb 2pb} {1pbx 2pbx} {1ncx 2ncx} {1ncas 2ncas} {1fold 2fold} {1vdd 2vdd} {N1 N2}}]
set y [group na1.g $y {{1vss 2vss} {BO1 BO2}}]

# tail and bias mirrors, interleaved over two rows
set y_na1 [expr {$y + 1.87 + 0.75}]
set y [expr {$y_na1 + 1.87 + 0.3}]
set y [group na1.s $y {{1vss 2vss} {1tp 2tp} {1tn 2tn} {1zx 2zx} {1pcas 2pcas} {BO1 BO2}}]
set y [group na2.g $y {{BO1 BO2} {1vss 2vss}}]
set y_na2 [expr {$y + 1.87 + 0.75}]
set y [expr {$y_na2 + 1.87 + 0.3}]
set y [group na2.s $y {{1vss 2vss} {1tp 2tp} {1tn 2tn} {1zx 2zx} {1pcas 2pcas} {BO1 BO2}}]
set top_rows $y

foreach k {1 2} x0 [list $left0 $right0] {
    set n [otanets $k]
    set Z [dict get $n Z]
    set units [dummies X${k}_DPF 1 ${k}vdd]
    for {set i 0} {$i < 5} {incr i} { lappend units [list X${k}_MPS$i ${k}pb ${k}vdd ${k}fold] }
    lappend units [list X${k}_MPB0 ${k}pb ${k}vdd ${k}pbx] [list X${k}_MPN1 ${k}pb ${k}vdd ${k}ncx] \
        [list X${k}_MPN2 ${k}pb ${k}ncx ${k}ncas] [list X${k}_MPB1 ${k}pb ${k}vdd ${k}pbx]
    for {set i 5} {$i < 10} {incr i} { lappend units [list X${k}_MPS$i ${k}pb ${k}vdd ${k}fold] }
    lappend units [list X${k}_DPF1 ${k}vdd ${k}vdd ${k}vdd]
    set x [row pfet_01v8 1 4 $x0 $y_pfc $units pfc.s pfc.g ${k}vdd]

    set x [expr {$x + 1.2}]
    set units [list [list X${k}_DPC0 ${k}vdd ${k}vdd ${k}vdd] [list X${k}_MPBC0 ${k}pcas ${k}pbx ${k}pb]]
    for {set i 0} {$i < 4} {incr i} { lappend units [list X${k}_MPC$i ${k}pcas ${k}fold $Z] }
    lappend units [list X${k}_MPBC1 ${k}pcas ${k}pbx ${k}pb] [list X${k}_DPC1 ${k}vdd ${k}vdd ${k}vdd]
    set x [row pfet_01v8 1 0.5 $x $y_pfc $units pfc.s pfc.g ${k}vdd]

    # The enable switch is too short for two stubs, so its source goes to its own VDD tap
    # ring. Its unused upper gate contact is widened to the metal1 minimum area.
    set x [expr {$x + 1.2 + 0.875}]
    mos X${k}_MEN pfet_01v8 0.42 0.15 1 $x $y_pfc
    rect metal1 [expr {$x - 0.16}] [expr {$y_pfc + 0.415}] [expr {$x + 0.16}] [expr {$y_pfc + 0.735}]
    sd X${k}_MEN 1 pfc.s ${k}pb
    gate X${k}_MEN 0 pfc.g ${k}en
    strap X${k}_MEN -1 pfc.g ${k}vdd
    tapcon [expr {$x - 0.79}] $y_pfc
    rect metal1 [expr {$x - 0.79}] [expr {$y_pfc - 0.1}] [expr {$x - 0.22}] [expr {$y_pfc + 0.1}]
    set x [expr {$x + 0.875}]
    wellrow [expr {$x0 - 0.6}] [expr {$x + 0.6}] X${k}_DPF0
    set ::pfc_end($k) $x
}

foreach k {1 2} x0 [list $left0 $right0] {
    set B BO$k
    set S [list $B ${k}vss ${k}zx]
    set NB [list $B ${k}vss ${k}pcas]
    set T1 [list $B ${k}vss ${k}tp]
    set T2 [list $B ${k}vss ${k}tn]
    set D [list ${k}vss ${k}vss ${k}vss]
    set order1 [list D S NB T1 T2 T2 T1 T1 T2 MB S D]
    set order2 [list D S NB T2 T1 T1 T2 T2 T1 S D D]
    set count [dict create S 0 NB 0 T1 0 T2 0 D 0]
    foreach order [list $order1 $order2] yr [list $y_na1 $y_na2] sgroup {na1.s na2.s} ggroup {na1.g na2.g} {
        set units {}
        foreach kind $order {
            if {$kind eq "MB"} { lappend units [list X${k}_MB0 $B ${k}vss $B]; continue }
            set i [dict get $count $kind]
            dict incr count $kind
            set name [dict get {S MNS NB MNB T1 MT1 T2 MT2 D DNA} $kind]
            lappend units [concat X${k}_$name$i [set $kind]]
        }
        row nfet_01v8 2 8 $x0 $yr $units $sgroup $ggroup ${k}vss
    }
}

# ---------------------------------------------------------------- resistor bank
# RS of both OTAs in one array and RPB of both in another, segments in ABBA
# order, dummy bars at both ends tied to the tap ring. Each chain starts and
# ends on the top heads; links alternate bottom, top, bottom.

proc chain {bank k start end} {
    set n [dict get $::bank($bank) n]
    set bars {}
    for {set i 1} {$i < $n - 1} {incr i} {
        set kind [string index ABBA [expr {($i - 1) % 4}]]
        if {($kind eq "A") == ($k == 1)} { lappend bars $i }
    }
    set links {}
    for {set i 0} {$i < [llength $bars] - 1} {incr i} {
        set b0 [lindex $bars $i]
        set b1 [lindex $bars [expr {$i + 1}]]
        lappend links [list $bank.$k.$i [expr {$i % 2 ? 1 : -1}] $b0 $b1]
    }
    return [list $bars $links $start $end]
}

foreach net {1vdd 2vdd} { set alias($net) VDD }
foreach net {1vss 2vss} { set alias($net) VSS }
foreach net {1en 2en} { set alias($net) EN }

set ::bank(rs) [dict create x $rs_x n $rs_n l $rs_l]
set ::bank(rpb) [dict create x $rpb_x n $rpb_n l $rpb_l]
set chains [list [chain rs 1 1sp 1sn] [chain rs 2 2sp 2sn] [chain rpb 1 1pb 1pcas] [chain rpb 2 2pb 2pcas]]
set top_links {}
set bottom_links {}
foreach c $chains {
    foreach link [lindex $c 1] {
        lassign $link net end b0 b1
        set bk [lindex [split $net .] 0]
        set item [list $net [barx $bk $b0] [barx $bk $b1]]
        if {$end > 0} { lappend top_links $item } else { lappend bottom_links $item }
    }
}
set top_slots [pack $top_links]
set bottom_slots [pack $bottom_links]

set rowi_slots {VSS {N1 N2} VDD 1sp 1sn 2sp 2sn 1fold 2fold 1tp 1tn 2tp 2tn {1zx 2zx} {1ncas 2ncas} {1ncm 2ncm}}
set end_slots {1sp 1sn 2sp 2sn 1pb 1pcas 2pb 2pcas}
set bank_height [expr {[llength $bottom_slots] * 0.8 + 0.9 + $rpb_l + 3.2 + 0.9 + [llength $top_slots] * 0.8 + 0.4}]
set y_ends [expr {max($top_rows, $bank_height)}]
set y_rowi [group bank.e $y_ends $end_slots]

set y_bt [expr {$y_ends - 0.2 - [llength $top_slots] * 0.8 - 0.4}]
group bank.t $y_bt $top_slots
set y_head [expr {$y_bt - 0.5}]
foreach bk {rs rpb} {
    set l [dict get $::bank($bk) l]
    set yc [expr {$y_head - $l / 2.0 - 1.6}]
    bars $bk [dict get $::bank($bk) x] $yc $l [dict get $::bank($bk) n]
}
set y_hb [expr {$y_head - $rpb_l - 3.2}]
group bank.b [expr {$y_hb - 0.5 - [llength $bottom_slots] * 0.8 - 0.4}] $bottom_slots

set y [group rowi.s $y_rowi $rowi_slots]

foreach c $chains {
    lassign $c bars links start end
    foreach link $links {
        lassign $link net side b0 b1
        set bk [lindex [split $net .] 0]
        set g [expr {$side > 0 ? "bank.t" : "bank.b"}]
        head $bk $b0 $side $g $net
        head $bk $b1 $side $g $net
    }
    head $bk [lindex $bars 0] 1 bank.e $start
    head $bk [lindex $bars end] 1 bank.e $end
    if {$bk eq "rs"} {
        spine $start [barx $bk [lindex $bars 0]] {bank.e rowi.s}
        spine $end [barx $bk [lindex $bars end]] {bank.e rowi.s}
    }
}
foreach bk {rs rpb} {
    tiebar $bk 0 -1
    tiebar $bk [expr {[dict get $::bank($bk) n] - 1}] 1
}

# ---------------------------------------------------------------- input pairs and row I
# Both pairs share one deep n-well: six p-well islands split by n-well strips,
# OTA2's pair on the left (its N gate is node 1), OTA1's on the right.

set y_i [expr {$y + 8.2}]
set y_ct [expr {$y_i + 8.65 + 0.3}]
set y_top [group ct $y_ct {{1ncas 2ncas} {1ncm 2ncm} BO1 BO2 VCM VSS {N1 N2} VDD EN ITAIL VREF TAP {W1 W2} {BF1 BF2}}]
set offsets {0 5.16 7.59 12.75 17.91 23.07 25.5 30.66}
set width_i [expr {30.66 + 7.16}]
set a0 [expr {$middle - $width_i / 2.0 + 3.58}]
set x1 [expr {$a0 - 3.58}]
set x2 [expr {$a0 + 30.66 + 3.58}]
set strips {}
foreach o {2.58 10.17 15.33 20.49 28.08} { lappend strips [expr {$a0 + $o}] }
set yt [island $x1 [expr {$y_i - 8.15}] $x2 [expr {$y_i + 8.15}] $strips -1]
stub [expr {$x1 + 1.0}] $yt rowi.s VDD
stub [expr {$x2 - 1.0}] $yt rowi.s VDD

set pairs {
    X2_M1A 2 M1 X2_M2A 2 M2 X2_M2B 2 M2 X2_M1B 2 M1
    X1_M1A 1 M1 X1_M2A 1 M2 X1_M2B 1 M2 X1_M1B 1 M1
}
foreach {name k half} $pairs o $offsets {
    set n [otanets $k]
    mos $name nfet_01v8_lvt 10 1 1 [expr {$a0 + $o}] $y_i 1
    if {$half eq "M1"} {
        sd $name 0 rowi.s ${k}sp
        sd $name 1 rowi.s VDD
        gate $name 0 ct [dict get $n P]
        strap $name -1 rowi.s ${k}sp -1
    } else {
        sd $name 0 rowi.s ${k}sn
        sd $name 1 rowi.s ${k}fold
        gate $name 0 ct [dict get $n N]
        strap $name -1 rowi.s ${k}sn -1
    }
}

proc single {name device w l nf x y gatenet strips ggroup sgroup ring} {
    mos $name $device $w $l $nf $x $y 1
    set k 0
    foreach net $strips { sd $name $k $sgroup $net; incr k }
    for {set f 0} {$f < $nf} {incr f} { gate $name $f $ggroup $gatenet }
    strap $name -1 $ggroup $ring
}

# split tail cascodes next to their pair, two fingers of 10 um each
set x [expr {$x1 - 0.5 - 1.0 - 1.945}]
single X2_KP nfet_01v8_lvt 10 1 2 $x $y_i BO2 {2tp 2sp 2tp} ct rowi.s VSS
set x [expr {$x - 2 * 1.945 - 0.6}]
single X2_KN nfet_01v8_lvt 10 1 2 $x $y_i BO2 {2tn 2sn 2tn} ct rowi.s VSS
set x [expr {$x2 + 0.5 + 1.0 + 1.945}]
single X1_KP nfet_01v8_lvt 10 1 2 $x $y_i BO1 {1tp 1sp 1tp} ct rowi.s VSS
set x [expr {$x + 2 * 1.945 + 0.6}]
single X1_KN nfet_01v8_lvt 10 1 2 $x $y_i BO1 {1tn 1sn 1tn} ct rowi.s VSS

# output sink cascode and NFET cascode bias diodes, at the outer ends. The LVT
# diode has its body on its source, so it gets a small p-well island of its own.
proc diodes {k x dir} {
    set x [expr {$x + $dir * 2.8}]
    single X${k}_MND2 nfet_01v8 1 4 1 $x $::y_i ${k}ncm [list VSS ${k}ncm] ct rowi.s VSS
    set x [expr {$x + $dir * (2.8 + 1.5 + 0.5 + 5.08)}]
    set yt [island [expr {$x - 5.08}] [expr {$::y_i - 3.65}] [expr {$x + 5.08}] [expr {$::y_i + 3.65}] {} -1]
    stub [expr {$x - 4.08}] $yt rowi.s VDD
    single X${k}_MND1 nfet_01v8_lvt 1 4 1 $x $::y_i ${k}ncas [list ${k}ncm ${k}ncas] ct rowi.s ${k}ncm
    set x [expr {$x + $dir * (5.08 + 0.5 + 1.5 + 1.3)}]
    single X${k}_MNC nfet_01v8 4 1 1 $x $::y_i ${k}ncas [list ${k}zx [dict get [otanets $k] Z]] ct rowi.s VSS
}
diodes 1 $left0 1
diodes 2 $right1 -1

# spines at the outer edges of each half
foreach k {1 2} {
    set nets [list ${k}pb ${k}pcas ${k}en ${k}vdd ${k}fold ${k}ncas [dict get [otanets $k] Z] BO$k ${k}vss ${k}tp ${k}tn ${k}zx ${k}ncm]
    set groups {
        pb {pfc.g pfc.s bank.e} pcas {pfc.g na1.s na2.s bank.e} en {pfc.g ct} vdd {pfc.g pfc.s rowi.s ct}
        fold {pfc.s rowi.s} ncas {pfc.s rowi.s ct} Z {pfc.s rowi.s ct} BO {na1.g na1.s na2.g na2.s ct}
        vss {na1.g na1.s na2.g na2.s rowi.s ct} tp {na1.s na2.s rowi.s} tn {na1.s na2.s rowi.s}
        zx {na1.s na2.s rowi.s} ncm {rowi.s ct}
    }
    set i 0
    foreach net $nets key {pb pcas en vdd fold ncas Z BO vss tp tn zx ncm} {
        set x [expr {$k == 1 ? 1.0 + $i * 0.9 : $right1 + 2.2 + $i * 0.9}]
        spine $net $x [dict get $groups $key]
        incr i
    }
}

# ---------------------------------------------------------------- capacitor array
# C1 (A, node 1) and C2 (B, node 2) common-centroid in the inner 4 x 4, a ring
# of dummies with both plates on VSS, bottom plates merged into one metal3
# sheet. Node 1 collects in the even gaps between rows and leaves on the left,
# node 2 in the odd gaps and leaves on the right.

set mim_x 27.5
set mim_y 28.5
set pattern {ABBA BAAB BAAB ABBA}
set cx0 [expr {$middle - 2.5 * $mim_x}]
set cy0 [expr {$y_top + 1.0 + 14.7}]
proc cx {i} { return [expr {$::cx0 + $i * $::mim_x}] }
proc cy {j} { return [expr {$::cy0 + $j * $::mim_y}] }
proc gap {k} { return [expr {([cy $k] + [cy [expr {$k + 1}]]) / 2.0}] }
set bus1 [expr {[cx 0] - 13.43 - 2.0}]
set bus2 [expr {[cx 5] + 13.43 + 8.0 + 2.0}]

rect metal3 [expr {[cx 0] - 13.43}] [expr {[cy 0] - 14.7}] [expr {[cx 5] + 13.43}] [expr {[cy 5] + 12.7}]
set reach [dict create]
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        set name XC_${i}_$j
        place $name cap_mim_m3_1 [cx $i] [cy $j] w 25 l 25 ccov 20
        set kind D
        if {$i > 0 && $i < 5 && $j > 0 && $j < 5} {
            set kind [string index [lindex $pattern [expr {$j - 1}]] [expr {$i - 1}]]
        }
        if {$kind eq "D"} {
            rect metal4 [expr {[cx $i] + 1.5}] [expr {[cy $j] - 1.0}] [expr {[cx $i] + 13.2}] [expr {[cy $j] + 1.0}]
            continue
        }
        # gap below the row is j - 1, above it j; node 1 takes the even one
        set k [expr {($j - 1) % 2 == ($kind eq "A" ? 0 : 1) ? $j - 1 : $j}]
        set yg [gap $k]
        rect metal4 [expr {[cx $i] - 1.73}] [cy $j] [expr {[cx $i] + 0.27}] $yg
        dict lappend reach $k [cx $i]
    }
}
dict for {k xs} $reach {
    set yg [gap $k]
    if {$k % 2 == 0} {
        rect metal4 [expr {$bus1 - 1.0}] [expr {$yg - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.27}] [expr {$yg + 0.8}]
    } else {
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 1.73}] [expr {$yg - 0.8}] [expr {$bus2 + 1.0}] [expr {$yg + 0.8}]
    }
}

# node buses down to the top channel
set y_ctN $::track(ct,N1)
rect metal4 [expr {$bus1 - 1.0}] [expr {$y_ctN - 0.22}] [expr {$bus1 + 1.0}] [expr {[gap 4] + 0.8}]
via3 $bus1 $y_ctN
touch ct N1 $bus1
rect metal4 [expr {$bus2 - 1.0}] [expr {$y_ctN - 0.22}] [expr {$bus2 + 1.0}] [expr {[gap 3] + 0.8}]
via3 $bus2 $y_ctN
touch ct N2 $bus2

# VSS: metal3 sheet to a metal4 strip below the array, one spine down
set y_strip [expr {[cy 0] - 13.8}]
rect metal4 [expr {[cx 0] - 13.0}] [expr {$y_strip - 0.8}] [expr {[cx 5] + 13.0}] [expr {$y_strip + 0.8}]
for {set x [expr {[cx 0] - 12.0}]} {$x < [cx 5] + 12.0} {set x [expr {$x + 6.0}]} { via3 $x $y_strip }
rect metal4 [expr {$middle - 0.22}] $::track(ct,VSS) [expr {$middle + 0.22}] $y_strip
via3 $middle $::track(ct,VSS)
touch ct VSS $middle

# node 2 matching units beside the array, bottom plates on the sheet
set xcd [expr {[cx 5] + 13.43 + 4.0}]
rect metal3 [expr {[cx 5] + 13.0}] [expr {[cy 2] - 4.0}] [expr {$xcd + $cd_size / 2.0 + 1.5}] [expr {[cy 3] + 4.0}]
foreach name {XCD0 XCD1} j {2 3} {
    place $name cap_mim_m3_1 $xcd [cy $j] w $cd_size l $cd_size
    set ytop [expr {[cy $j] + $cd_size / 2.0 + 0.5}]
    rect metal4 [expr {$xcd - 1.5}] [expr {[cy $j]}] [expr {$xcd + 0.5}] [expr {$ytop + 0.8}]
    rect metal4 [expr {$xcd - 1.5}] $ytop [expr {$bus2 + 1.0}] [expr {$ytop + 0.8}]
}

# ---------------------------------------------------------------- loss resistor
# Sixteen units in one straight-bar array, joined at alternate ends in metal1,
# a dummy bar at each side. Node 1 at bar 1, the tap after unit twelve, VCM at bar 16.

set r_x [expr {1.0 + (18 * 0.83 + 0.82) / 2.0}]
set r_y [expr {$y_top + 1.0 + $r_length / 2.0 + 1.6}]
bars r $r_x $r_y $r_length 18
for {set k 1} {$k < 16} {incr k} {
    set end [expr {$k % 2 ? 1 : -1}]
    set yh [expr {$r_y + $end * ($r_length / 2.0 + 1.6)}]
    rect metal1 [expr {[barx r $k] - 0.125}] [expr {$yh - 0.3}] [expr {[barx r [expr {$k + 1}]] + 0.125}] [expr {$yh + 0.3}]
}
head r 1 -1 ct N1
head r 12 -1 ct TAP
head r 16 -1 ct VCM
tiebar r 0 -1
tiebar r 17 1

# ---------------------------------------------------------------- side blocks
# A block is a stack of groups and rows; each row is given as
# {device w l {units} sdgroup ggroup ring}.

proc column {x0 y0 items} {
    set y $y0
    set rows {}
    foreach item $items {
        lassign $item kind a b c d e f g
        if {$kind eq "group"} {
            set y [group $a $y $b]
        } else {
            # a device, b w, c l, d units, e sdgroup, f ggroup, g ring
            set yo [expr {[string match nfet* $a] ? $b / 2.0 + 0.87 : $b / 2.0 + 0.915}]
            set yr [expr {$y + $yo + 0.75}]
            lappend rows [list $yr $yo {*}[lrange $item 1 end]]
            set y [expr {$yr + $yo + 0.3}]
        }
    }
    foreach r $rows {
        lassign $r yr yo device w l units sdgroup ggroup ring
        set x1 [row $device $w $l $x0 $yr $units $sdgroup $ggroup $ring]
        if {[string match pfet* $device]} {
            rect nwell [expr {$x0 - 0.4}] [expr {$yr - $yo - 0.4}] [expr {$x1 + 0.4}] [expr {$yr + $yo + 0.4}]
        }
    }
    return $y
}

# follower unit in its own p-well, body tied to the output
proc follower {name x y in out} {
    set yo 10.87
    set xo [expr {10 * 1.29 / 2.0 + 0.655}]
    set x1 [expr {$x - $xo - 2.28}]
    set x2 [expr {$x + $xo + 2.28}]
    set yt [island $x1 [expr {$y - $yo - 2.28}] $x2 [expr {$y + $yo + 2.28}] {} 1]
    mos $name nfet_01v8_lvt 20 1 10 $x $y
    for {set k 0} {$k <= 10} {incr k} { sd $name $k $name.s [expr {$k % 2 ? "VDD" : $out}] }
    for {set f 0} {$f < 10} {incr f} { gate $name $f $name.g $in }
    strap $name -1 $name.g $out
    strap $name 1 $name.g $out
    stub [expr {$x1 + 1.0}] $yt $name.s VDD
}

proc followerblock {k x0 y0 in} {
    set out W$k
    set bias BF$k
    set S [list $bias VSS $out]
    set D {VSS VSS VSS}
    set rows [list [list D S S MB S S D] [list D S S S S S D] [list D S S S S S S]]
    set items {}
    set i 0
    set r 0
    foreach order $rows {
        set units {}
        foreach kind $order {
            switch $kind {
                MB { lappend units [list X${k}F_MB0 $bias VSS $bias] }
                S { lappend units [concat X${k}F_MS$i $S]; incr i }
                D { lappend units [concat X${k}F_D$r[llength $units] $D] }
            }
        }
        lappend items [list group f$k.g$r [list VSS $bias]] [list row nfet_01v8 2 4 $units f$k.s$r f$k.g$r VSS] \
            [list group f$k.s$r [list VSS $out $bias]]
        incr r
    }
    set y [column $x0 $y0 $items]
    set y [group X${k}F_MF.g [expr {$y + 0.2}] [list $in $out]]
    set yf [expr {$y + 0.5 + 10.87 + 2.28 + 0.5}]
    set y [group X${k}F_MF.s [expr {$yf + 10.87 + 0.3}] [list VDD $out]]
    follower X${k}F_MF [expr {$x0 + 10.0}] $yf $in $out
    return $y
}

# negative conductance gm3, beside R's tap
set x_side1 [expr {$r_x + 9.0}]
set y [column $x_side1 [expr {$y_top + 1.0}] [list \
    [list group ng.g0 {ITAIL VSS}] \
    [list row nfet_01v8 4 8 {{XG3_D0 VSS VSS VSS} {XG3_M5 ITAIL VSS ITAIL} {XG3_M6 ITAIL VSS tail} {XG3_D1 VSS VSS VSS}} ng.s0 ng.g0 VSS] \
    [list group ng.s0 {VSS ITAIL tail}] \
    [list group ng.g1 {TAP VCM VSS}] \
    [list row nfet_01v8 16 4 {{XG3_D2 VSS VSS VSS} {XG3_M1 TAP tail diode} {XG3_M2 VCM tail N1} {XG3_D3 VSS VSS VSS}} ng.s1 ng.g1 VSS] \
    [list group ng.s1 {VSS tail diode N1}] \
    [list group ng.g2 {diode VDD}] \
    [list row pfet_01v8 4 4 {{XG3_D4 VDD VDD VDD} {XG3_M3 diode VDD diode} {XG3_M4 diode VDD N1} {XG3_D5 VDD VDD VDD}} ng.s2 ng.g2 VDD] \
    [list group ng.s2 {VDD diode N1}]]]

set y [followerblock 1 $x_side1 [expr {$y + 5.0}] N1]
set s [expr {$x_side1 + 20.0}]
foreach {net groups} {
    ITAIL {ng.g0 ng.s0 ct} tail {ng.s0 ng.s1} TAP {ng.g1 ct} VCM {ng.g1 ct} diode {ng.s1 ng.g2 ng.s2}
    VSS {ng.g0 ng.s0 ng.g1 ng.s1 f1.g0 f1.s0 f1.g1 f1.s1 f1.g2 f1.s2 ct}
    N1 {ng.s1 ng.s2 X1F_MF.g ct} VDD {ng.g2 ng.s2 X1F_MF.s ct}
    W1 {f1.s0 f1.s1 f1.s2 X1F_MF.g X1F_MF.s ct} BF1 {f1.g0 f1.s0 f1.g1 f1.g2 ct}
} {
    spine $net $s $groups
    set s [expr {$s + 0.9}]
}

# right column: follower 2 and the park switch
set x_side2 [expr {$bus2 + 3.0}]
set y [column $x_side2 [expr {$y_top + 1.0}] [list \
    [list group pk.g {EN VDD}] \
    [list row pfet_01v8 0.42 2 {{XMPARK EN VREF N2}} pk.s pk.g VDD] \
    [list group pk.s {VREF N2}]]]
set y [followerblock 2 $x_side2 [expr {$y + 5.0}] N2]
set s [expr {$x_side2 + 20.0}]
foreach {net groups} {
    EN {pk.g ct} VREF {pk.s ct} VDD {pk.g X2F_MF.s ct}
    N2 {pk.s X2F_MF.g ct}
    VSS {f2.g0 f2.s0 f2.g1 f2.s1 f2.g2 f2.s2 ct}
    W2 {f2.s0 f2.s1 f2.s2 X2F_MF.g X2F_MF.s ct} BF2 {f2.g0 f2.s0 f2.g1 f2.g2 ct}
} {
    spine $net $s $groups
    set s [expr {$s + 0.9}]
}

# ---------------------------------------------------------------- tracks and ports
tracks

set index 0
foreach net {VDD VSS VCM VREF N1 N2 W1 W2 BO1 BF1 BO2 BF2 ITAIL EN} {
    set x [lindex $::span(ct,$net) 0]
    set y $::track(ct,$net)
    box values [u [expr {$x - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.2}]] [u [expr {$y + 0.2}]]
    label $net c metal3
    port make [incr index]
}

select top cell
writeall force
