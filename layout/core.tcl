# napquad core, drawn from the kit's device generators
# Run in the output folder: magic -dnull -noconsole -rcfile <sky130A.magicrc> core.tcl

# unit devices: device, w, l, fingers
array set unit {
    nsink   {nfet_01v8 2 8 1}        psource {pfet_01v8 1 4 1}        pcasc   {pfet_01v8 1 0.5 1}
    enable  {pfet_01v8 0.42 0.15 1}  pair    {nfet_01v8_lvt 10 1 1}   tailc   {nfet_01v8_lvt 10 1 2}
    ncasc   {nfet_01v8 4 1 1}        ndiode  {nfet_01v8 1 4 1}        ldiode  {nfet_01v8_lvt 1 4 1}
    g3tail  {nfet_01v8 4 8 1}        g3pair  {nfet_01v8 16 4 1}       g3load  {pfet_01v8 4 4 1}
    switch  {pfet_01v8 0.42 2 1}     fsink   {nfet_01v8 2 4 1}        xsource {pfet_01v8_lvt 2 2 1}
    follow  {nfet_01v8_lvt 10 2 8}   drainsw {pfet_01v8_lvt 10 2 1}   output  {pfet_01v8_lvt 10 1 1}
    outsw   {pfet_01v8 10 0.5 1}     accum   {pfet_01v8 10 10 4}      nswitch {nfet_01v8 0.42 0.5 1}
    pswitch {pfet_01v8 0.42 0.5 1}
}

# follower units: gate, source, drain
array set follower_nets {
    MB {BIAS VSS BIAS}  MR {BIAS VSS PG}  MBS {SB VSS SB}  MS {SG VSS OUT}
    MPD {PG VDD PG}  MC {PG VDD X}  MCB {PG VDD SB}
    MF {IN OUT D}  MSW {ENB X D}  MO {X SM OUT}  MEO {ENB VDD SO}
    MENN {EN VSS ENB}  MOFF {ENB VSS OUT}  MBD {ENB VSS BIAS}  MSD {ENB VSS SG}
    MENP {EN VDD ENB}  MXU {EN VDD X}  MGU {EN VDD PG}
}

# follower rows, bottom up: kind, ring net, units and counts
# MF's outer two fingers are its end dummies.
set follower_rows {
    {fsink VSS {MS 3 MB 1 MR 1 MS 3}}
    {fsink VSS {MS 3 MBS 1 MS 3}}
    {follow OUT {MF 1} nswitch VSS {MENN 1 MOFF 1 MBD 1 MSD 1}}
    {outsw VDD {MEO 2} output VDD {MO 4} drainsw VDD {MSW 1} pswitch VDD {MENP 1 MXU 1 MGU 1}}
    {xsource VDD {MC 5 MPD 1 MCB 1 MC 5}}
}

# RZ, RS and CM sizes, CC's unit and RB's snake (finger length and count) in um
lassign {28 2 18 30 {16.0 50}} rz_length rs_length cm_size cc_size rb_snake

# resistors: segment length and count per OTA; R's segment, count and tap
lassign {{29.6 8} {30 10} {202 16 14}} rs_segment rpb_segment r_segment

# capacitor array: unit size, pitch, node 2 matching unit size
lassign {25 {27.5 35.6} 5} mim mim_pitch cd_size

drc off
units internal
snap internal
cellname rename (UNNAMED) core

# drawing primitives, coordinates in um
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc via1 {x y} { square metal1 $x $y 0.16; square metal2 $x $y 0.16; square via1 $x $y 0.13 }
proc via2 {x y} { square metal2 $x $y 0.2; square metal3 $x $y 0.2; square via2 $x $y 0.14 }
proc via3 {x y} { square metal3 $x $y 0.22; square metal4 $x $y 0.22; square via3 $x $y 0.16 }
proc tapcon {x y} { square mcon $x $y 0.085; square metal1 $x $y 0.145 }

# A cell left on disk by an earlier run is loaded with it, so clear it first.
proc begin {cell} {
    load $cell
    box values -2000000 -2000000 2000000 2000000
    select area
    delete
    array unset ::track
    array unset ::span
}

proc bounds {} { select top cell; set b [lmap v [box values] { expr {$v / 200.0} }]; select clear; return $b }

# placed cell to (x, y); returns its box's half extents
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {($x1 + $x2) % 2 || ($y1 + $y2) % 2} { error "$name: box is not centred on the grid" }
    move to [expr {$x1 + [u $x] - ($x1 + $x2) / 2}] [expr {$y1 + [u $y] - ($y1 + $y2) / 2}]
    select clear
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    return [centre $name $x $y]
}

# The tap ring's outer edge lies this far inside the box of every MOS generator cell.
set inset 0.18

proc ring {kind} {
    if {[info exists ::ring($kind)]} { return $::ring($kind) }
    lassign $::unit($kind) device w l nf
    lassign [place probe $device 0 0 w $w l $l nf $nf] hw hh
    select cell probe
    delete
    return [set ::ring($kind) [list [expr {$hw - $::inset}] [expr {$hh - $::inset}]]]
}

# centre line of a row above a channel ending at y, and the next channel's start
proc band {kind y} {
    set yo [lindex [ring $kind] 1]
    return [list [expr {$y + $yo + 0.75}] [expr {$y + 2 * $yo + 1.05}]]
}

# MOS unit from its ring's left edge; returns the right edge
proc mos {name kind x y {flip 0}} {
    lassign $::unit($kind) device w l nf
    lassign [ring $kind] xo yo
    place $name $device [expr {$x + $xo}] $y w $w l $l nf $nf
    set bar [expr {[string match nfet* $device] ? 0.16 : 0.205}]
    set ::dev($name) [dict create x [expr {$x + $xo}] y $y w $w p [expr {$l + 0.29}] nf $nf flip $flip bar $bar xo $xo yo $yo]
    return [expr {$x + 2 * $xo}]
}

# tracks: metal3 slots of a channel, painted last over every x that touched them
proc group {name y0 slots} {
    set y [expr {$y0 + 0.4}]
    foreach slot $slots {
        foreach net $slot { set ::track($name,$net) $y }
        set y [expr {$y + 0.8}]
    }
    return $y
}

proc touch {name net x} { if {![info exists ::track($name,$net)]} { error "no track $net in $name" }; lappend ::span($name,$net) $x }

proc ends {key} { return [list [tcl::mathfunc::min {*}$::span($key)] [tcl::mathfunc::max {*}$::span($key)]] }
proc finish {} {
    foreach key [array names ::span] {
        lassign [ends $key] lo hi
        set y $::track($key)
        rect metal3 [expr {$lo - 0.25}] [expr {$y - 0.2}] [expr {max($hi, $lo + 0.6) + 0.25}] [expr {$y + 0.2}]
    }
}

# metal2 from (x, y) to a track, and with a via1 at (x, y) for a stub
proc drop {x y name net} {
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $::track($name,$net)
    via2 $x $::track($name,$net)
    touch $name $net $x
}
proc stub {x y name net} { via1 $x $y; drop $x $y $name $net }

# horizontal metal2 from a via1 at (x1, y) to x2
proc jog {x1 x2 y} { via1 $x1 $y; rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}] }

# li contact at (x, y + dy) and metal1 on to (x, y)
proc contact {x y dy} { tapcon $x [expr {$y + $dy}]; rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $dy}] }

# metal4 with a via3 on each item (group, group/net or height)
proc spine {net x items} {
    set ys {}
    foreach item $items {
        lassign [split $item /] group name
        if {$name eq ""} { set name $net }
        if {[string is double -strict $item]} { set y $item } else { set y $::track($group,$name); touch $group $name $x }
        via3 $x $y
        lappend ys $y
    }
    rect metal4 [expr {$x - 0.22}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.22}] [tcl::mathfunc::max {*}$ys]
}

# track end for the level above
proc terminal {cell net name x} { touch $name $net $x; set ::port($cell,$net) [list $x $::track($name,$net)] }

# source or drain strip k, at its end away from the gate contact
proc sd {name k group net} {
    dict with ::dev($name) {}
    stub [expr {$x + ($k - $nf / 2.0) * $p}] [expr {$y + ($flip ? -1 : 1) * ($w / 2.0 - 0.16)}] $group $net
}

proc gate {name f group net} {
    dict with ::dev($name) {}
    stub [expr {$x + ($f + 0.5 - $nf / 2.0) * $p}] [expr {$y - ($flip ? -1 : 1) * ($w / 2.0 + $bar + 0.16)}] $group $net
}

# tap ring strap, side -1 left or 1 right, gate side by default
proc strap {name side group net {sign 0}} {
    dict with ::dev($name) {}
    if {$sign == 0} { set sign [expr {$flip ? 1 : -1}] }
    set xs [expr {$x + $side * ($xo - 0.085)}]
    set yc [expr {$y + $sign * ($yo - 0.4)}]
    tapcon $xs $yc
    rect metal1 [expr {$xs - 0.145}] $yc [expr {$xs + 0.145}] [expr {$y + $sign * ($yo + 0.5)}]
    stub $xs [expr {$y + $sign * ($yo + 0.5)}] $group $net
}

# multi-finger device wired strip by strip and finger by finger; returns its right edge
proc fingers {name kind x y flip strips sgroup gates ggroup} {
    set right [mos $name $kind $x $y $flip]
    set k 0
    foreach net $strips { sd $name $k $sgroup $net; incr k }
    set k 0
    foreach net $gates { gate $name $k $ggroup $net; incr k }
    return $right
}

# units {name gate source drain} with shared tap rings, and end dummies (ends 1)
proc row {kind x y units sgroup ggroup ring {ends 1}} {
    set name [lindex $units 0 0]
    if {$ends} { set units [concat [list [list ${name}_D0 $ring $ring $ring]] $units [list [list ${name}_D1 $ring $ring $ring]]] }
    set nf [lindex $::unit($kind) 3]
    foreach unit $units {
        lassign $unit name g s d
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$k % 2 ? $d : $s}] }
        set right [fingers $name $kind $x $y 0 $strips $sgroup [lrepeat $nf $g] $ggroup]
        strap $name -1 $ggroup $ring
        set x [expr {$right - 0.17}]
    }
    strap $name 1 $ggroup $ring
    return $right
}

# n-well over a PFET row of half height yo
proc well {x1 x2 y yo dx} { rect nwell [expr {$x1 - $dx}] [expr {$y - $yo - 0.4}] [expr {$x2 + $dx}] [expr {$y + $yo + 0.4}] }

# one row between its gate channel (NAME.g) and its strip channel (NAME.s); returns the next y and the row's end
proc tier {name kind x y units gslots sslots ring {ends 1}} {
    lassign [band $kind [group $name.g $y $gslots]] y_row y
    set y [group $name.s $y $sslots]
    set right [row $kind $x $y_row $units $name.s $name.g $ring $ends]
    if {$ring eq "VDD"} { well $x $right $y_row [lindex [ring $kind] 1] 0.4 }
    return [list $y $right]
}

# spines side by side from x; returns each net's x
proc columns {x pitch table} {
    set at {}
    foreach {net groups} $table { spine $net $x $groups; dict set at $net $x; set x [expr {$x + $pitch}] }
    return $at
}

# isolated p-well with an n-tap along its bottom (-1) or top; returns the tap's y
proc island {x1 y1 x2 y2 strips tapside} {
    rect dnwell $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    rect pwell [expr {$x1 + 1.5}] [expr {$y1 + 1.5}] [expr {$x2 - 1.5}] [expr {$y2 - 1.5}]
    foreach xs $strips { rect nwell [expr {$xs - 0.5}] $y1 [expr {$xs + 0.5}] $y2 }
    set yt [expr {$tapside < 0 ? $y1 + 0.5 : $y2 - 0.5}]
    foreach {layer dx dy} {nsd 0.2 0.25 nsc 0.4 0.085 locali 0.3 0.085 mcon 0.4 0.085 metal1 0.34 0.145} {
        rect $layer [expr {$x1 + $dx}] [expr {$yt - $dy}] [expr {$x2 - $dx}] [expr {$yt + $dy}]
    }
    return $yt
}

# resistor bank from its bottom heads; x is its right edge (side -1), left edge (1) or centre
proc bank {name x y l n {side 0}} {
    set y [expr {$y + $l / 2.0 + 1.6}]
    lassign [place $name res_high_po_0p35 $x $y l $l nx $n guard 1] hw
    set x [expr {$x + $side * $hw}]
    centre $name $x $y
    set ::bank($name) [dict create x $x y $y l $l n $n]
}

proc barx {name k} { dict with ::bank($name) {}; return [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}] }
proc heady {name end} { dict with ::bank($name) {}; return [expr {$y + $end * ($l / 2.0 + 1.6)}] }
proc head {name k end group net} { stub [barx $name $k] [heady $name $end] $group $net }

proc link {name k end} { set y [heady $name $end]; rect metal1 [expr {[barx $name $k] - 0.125}] [expr {$y - 0.3}] [expr {[barx $name [expr {$k + 1}]] + 0.125}] [expr {$y + 0.3}] }

# end bars tied to the tap ring
proc tiebars {name} {
    foreach k [list 0 [expr {[dict get $::bank($name) n] - 1}]] side {-1 1} {
        set x [barx $name $k]
        foreach end {1 -1} {
            set y [heady $name $end]
            tapcon [expr {$x + $side * 0.74}] $y
            rect metal1 [expr {$x - $side * 0.125}] [expr {$y - 0.145}] [expr {$x + $side * 0.865}] [expr {$y + 0.145}]
        }
    }
}

# ---------------------------------------------------------------- OTA
# Drawn as OTA2, right of the axis, and placed mirrored as OTA1. The pair row
# shares one channel with the PFET row under it, so fold and Z stay local.

set x_in 23.5
set bank_spines {sp 19.5 sn 20.4 pb 21.3 pcas 22.2}

begin ota
lassign [ring pair] xo_i yo_i

# Where stubs reach one channel from both sides, the tracks reached from below
# come first, so two stubs on one x never overlap. A net that both rows of the
# shared channel reach gets a track on each side (suffix u for the upper).
set y [group g1 0 {VSS BIAS}]
lassign [band nsink $y] y_n1 y
set y [group m1 $y {zx tp tn nbx BIAS VSS}]
lassign [band nsink $y] y_n2 y
set y [group m2 $y {VSS zx tp tn nbx pcas pb EN VDD}]
lassign [band psource $y] y_p y
set y_pi [group pi $y {pbx ncx pb ncas fold VDD Z VSS Zu VDDu foldu ncasu zx tp tn sn sp ncm nbx pcas}]
set y_i [expr {$y_pi + $yo_i + 2.33}]
set y_ota [group ct_o [expr {$y_i + $yo_i + 3.08}] {VSS BIAS ncas ncm N P}]

# sinks, tails and bias mirrors in two rows
set kinds {S {BIAS VSS zx} B {BIAS VSS nbx} P {BIAS VSS tp} N {BIAS VSS tn} M {BIAS VSS BIAS} D {VSS VSS VSS}}
foreach order {SBPNNPPNMS SBNPPNNPSD} y_row [list $y_n1 $y_n2] sgroup {m1 m2} ggroup {g1 m1} r {1 2} {
    set units {}
    foreach c [split $order ""] { lappend units [list N${r}_[llength $units] {*}[dict get $kinds $c]] }
    set x_out [row nsink $x_in $y_row $units $sgroup $ggroup VSS]
}

# PFET row: cascodes next to the axis, then the fold source, then the enable switch
set units {{MPBC0 pcas pbx pb} {MPC0 pcas fold Z} {MPC1 pcas fold Z} {MPC2 pcas fold Z} {MPC3 pcas fold Z} {MPBC1 pcas pbx pb}}
set x [row pcasc $x_in $y_p $units pi m2 VDD]
set units {{MPB0 pb VDD pbx} {MPN1 pb VDD ncx}}
for {set i 0} {$i < 10} {incr i} { lappend units [list MPS$i pb VDD fold] }
lappend units {MPN2 pb ncx ncas} {MPB1 pb VDD pbx}
set x [row psource [expr {$x + 1.2}] $y_p $units pi m2 VDD]

# The enable switch is too short for two stubs, so its source goes to its own VDD
# tap ring. Its unused upper gate contact is widened to the metal1 minimum area.
set x [mos MEN enable [expr {$x + 1.2}] $y_p]
set xc [dict get $::dev(MEN) x]
rect metal1 [expr {$xc - 0.16}] [expr {$y_p + 0.415}] [expr {$xc + 0.16}] [expr {$y_p + 0.735}]
sd MEN 1 pi pb
gate MEN 0 m2 EN
strap MEN -1 m2 VDD
set xt [expr {$xc - [dict get $::dev(MEN) xo] + 0.085}]
tapcon $xt $y_p
rect metal1 $xt [expr {$y_p - 0.1}] [expr {$xc - 0.22}] [expr {$y_p + 0.1}]
well $x_in $x $y_p [lindex [ring psource] 1] 0.6
set x_out [expr {max($x_out, $x)}]

# input pair ABBA in three p-well islands, body on source
set x [expr {$x_in + 2.28}]
set strips {}
foreach {name side gap} {M1A P 2.56 M2A N -0.17 M2B N 2.56 M1B P 0} {
    set nets [expr {$side eq "P" ? {sp VDDu} : {sn foldu}}]
    set right [fingers $name pair $x $y_i 1 $nets pi [list $side] ct_o]
    strap $name -1 pi [lindex $nets 0] -1
    if {$gap > 0} { lappend strips [expr {$right + $gap / 2.0}] }
    set x [expr {$right + $gap}]
}
set x2 [expr {$x + 2.28}]
set yt [island $x_in [expr {$y_i - $yo_i - 2.28}] $x2 [expr {$y_i + $yo_i + 2.28}] $strips -1]
foreach name {M1A M1B} { stub [expr {[dict get $::dev($name) x] + 0.645}] $yt pi VDDu }
spine fold [expr {$x_in + 10.0}] {pi pi/foldu}
spine Z [expr {$x_in + 17.0}] {pi pi/Zu}

# split tail cascodes, the reference units' copy of them, output sink cascode and its bias diodes, each with a spine
# The LVT diode MND1 has its body on its source, so it gets a p-well island of its own.
set x [expr {$x2 + 0.9}]
foreach {name kind strips gate body spine} {
    KP tailc {tp sp tp} BIAS VSS {tp {m1 m2 pi}}
    KN tailc {tn sn tn} BIAS VSS {tn {m1 m2 pi}}
    KB pair {nbx pcas} BIAS VSS {nbx {m1 m2 pi}}
    MNC ncasc {zx Zu} ncas VSS {zx {m1 m2 pi}}
    MND2 ndiode {VSS ncm} ncm VSS {ncm {pi ct_o}}
    MND1 ldiode {ncm ncasu} ncas ncm {ncas {pi pi/ncasu ct_o}}
} {
    set x [expr {$x + 0.6}]
    if {$name eq "MND1"} { set x1 [expr {$x + 1.4}]; set x [expr {$x1 + 2.28}] }
    set x [fingers $name $kind $x $y_i 1 $strips pi [lrepeat [expr {[llength $strips] - 1}] $gate] ct_o]
    strap $name -1 ct_o $body
    spine [lindex $spine 0] [dict get $::dev($name) x] [lindex $spine 1]
}
set yo [lindex [ring ldiode] 1]
set yt [island $x1 [expr {$y_i - $yo - 2.28}] [expr {$x + 2.28}] [expr {$y_i + $yo + 2.28}] {} -1]
stub [expr {$x1 + 1.0}] $yt pi VDDu

columns [expr {$x_out + 1.0}] 0.9 {VSS {g1 m1 m2 pi ct_o} BIAS {g1 m1 ct_o} VDD {m2 pi pi/VDDu} pb {m2 pi} pcas {m2 pi}}

# ports
foreach {net group dx} {P ct_o 6.0 N ct_o 8.0 BIAS ct_o 12.0 EN m2 14.0 VDD pi 16.1 Z pi 17.0 VSS pi 17.9} {
    terminal ota $net $group [expr {$x_in + $dx}]
}
foreach {net x} $bank_spines { terminal ota $net [expr {$net eq "pcas" ? "m2" : "pi"}] $x }
finish
set ota_box [bounds]

# ---------------------------------------------------------------- follower
# Drawn as follower 2, right of node 2's bus, and placed mirrored as follower 1.

set y_ct [expr {$y_ota + 0.4}]
set ct_slots {{BO1 BO2} EN REL VCM N1 VSS N2 VDD TAP}
set y_side [expr {$y_ct + 1.0 + [llength $ct_slots] * 0.8}]
set x_follower 99.0

begin follower

# unit lists and the nets each row sends down to its gate channel and up to its strip channel
set rows {}
foreach spec $follower_rows {
    lassign {} groups strips gates
    foreach {kind body names} $spec {
        set units {}
        foreach {name count} $names {
            lassign $follower_nets($name) g s d
            for {set i 0} {$i < $count} {incr i} { lappend units [list $name[expr {[incr serial($name)] - 1}] $g $s $d] }
            lappend strips $s $d
            lappend gates $g
        }
        lappend strips $body
        lappend gates $body
        lappend groups $kind $body $units
    }
    if {"follow" in $spec} { lappend strips VDD }
    lappend rows [list $groups [lsort -unique $strips] [lsort -unique $gates]]
}

# Each channel holds the strip tracks of the row below under the gate tracks of
# the row above, so stubs from the two rows never share a column.
set y [group fg0 $y_side [lindex $rows 0 2]]
lassign {0 0} x_end y_clear
for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [lindex $rows $r] groups strips
    set yo 0
    foreach {kind body units} $groups { set yo [expr {max($yo, [lindex [ring $kind] 1])}] }
    set lift [expr {"follow" in $groups ? 2.53 : 0}]
    set y_row [expr {max($y, $y_clear) + $yo + $lift + 0.75}]
    set y [group fs$r [expr {$y_row + $yo + 0.3}] $strips]
    if {$r + 1 < [llength $rows]} { set y [group fg[expr {$r + 1}] $y [lindex $rows $r+1 2]] }
    set x $x_follower
    foreach {kind body units} $groups {
        set row_of($kind) $r
        if {$kind ne "follow"} {
            set x [expr {[row $kind $x $y_row $units fs$r fg$r $body] + 1.2}]
            continue
        }

        # MF in the follower's own p-well, its end fingers on OUT
        lassign [lindex $units 0] name g s d
        set nf [lindex $unit($kind) 3]
        set strips [list $body]
        for {set k 1} {$k < $nf} {incr k} { lappend strips [expr {$k % 2 ? $s : $d}] }
        lappend strips $body
        set gates [concat [list $body] [lrepeat [expr {$nf - 2}] $g] [list $body]]
        set x1 $x
        set x [fingers $name $kind [expr {$x + 2.28}] $y_row 0 $strips fs$r $gates fg$r]
        foreach side {-1 1} { strap $name $side fg$r $body }
        set x [expr {$x + 2.28}]
        set y2 [expr {$y_row + $yo + 2.28}]
        set yt [island $x1 [expr {$y_row - $yo - 2.28}] $x $y2 {} 1]
        stub [expr {$x1 + 1.0}] $yt fs$r VDD
        set y_clear [expr {$y2 + 4.15}]
        set x [expr {$x + 1.2}]
    }
    set x [expr {$x - 1.2}]
    set x_end [expr {max($x_end, $x)}]
    lassign [list $y_row $x] row_y($r) row_x($r)
    if {[string match pfet* [lindex $unit($kind) 0]]} { well $x_follower $x $y_row $yo 0.6 }
}

# RS after MO's row, its lower head jogged past the ring and up to SM
set r $row_of(output)
bank rs_mo [expr {$row_x($r) + 1.5}] [expr {$row_y($r) - $rs_length / 2.0 - 1.6}] $rs_length 3 1
head rs_mo 1 1 fs$r SO
jog [barx rs_mo 1] [expr {[barx rs_mo 1] + 2.0}] [heady rs_mo -1]
drop [expr {[barx rs_mo 1] + 2.0}] [heady rs_mo -1] fs$r SM
tiebars rs_mo

# Above the rows, RB lies under XC's accumulation capacitor, and CC and CM lie
# over both. The capacitor is wired in metal2 alone, so no metal3 runs under
# the MIM plates.
set last fs[expr {[llength $rows] - 1}]
set y [group fa $y {SB X SG}]
set y_r [expr {$y + 1.1}]

# RB. The snake's end contacts carry no metal1, so each gets its own.
lassign $rb_snake rb_l rb_n
lassign [place RB0 res_high_po_0p35 0 0 l $rb_l nx $rb_n snake 1 guard 1] hw hh
set x_rb [expr {$x_follower + 0.2 + $hw}]
centre RB0 $x_rb [expr {$y_r + $hh}]
foreach side {-1 1} net {SB SG} {
    set xs [expr {$x_rb + $side * ($rb_n - 1) * 0.415}]
    contact $xs [expr {$y_r + 1.36}] 1.1
    stub $xs [expr {$y_r + 1.36}] fa $net
}

# accumulation capacitor, four 4-finger rows with XC bars on the right and VDD bars on the left
lassign [ring accum] xo yo
set y_acc [expr {$y_r + 2 * $hh + 0.8 + $yo}]
set x_left [expr {$x_follower - 0.6}]
set x_right [expr {$x_follower + 2 * $xo + 0.6}]
for {set i 0} {$i < 4} {incr i} {
    mos XCX$i accum $x_follower [expr {$y_acc + $i * (2 * $yo - 0.17)}]
    dict with dev(XCX$i) {
        set ys [expr {$y + $w / 2.0 - 0.16}]
        set yg [expr {$y - $w / 2.0 - $bar - 0.16}]
        for {set k 0} {$k <= $nf} {incr k} { via1 [expr {$x + ($k - $nf / 2.0) * $p}] $ys }
        for {set k 0} {$k < $nf} {incr k} { via1 [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}] $yg }
        set xs [expr {$x - $xo + 0.085}]
    }
    contact $xs $ys -0.45
    jog $xs $x_right $ys
    rect metal2 [expr {$x_left - 0.16}] [expr {$yg - 0.16}] [expr {$x_right - 2.0}] [expr {$yg + 0.16}]
}
drop $x_left $yg $last VDD
set y_top [expr {$ys + 1.5}]
rect nwell [expr {$x_follower - 0.4}] [expr {$y_acc - $yo - 0.4}] [expr {$x_right - 0.2}] $y_top

# RZ right of the capacitor, from the X track up to the XC bars' riser
bank rz [expr {$x_right + 0.8}] [expr {$y_r + 1.4}] $rz_length 3 1
head rz 1 -1 fa X
jog [barx rz 1] $x_right [heady rz 1]
rect metal2 [expr {$x_right - 0.16}] [heady rz 1] [expr {$x_right + 0.16}] $ys
tiebars rz

# CC stacked at the left, X and SG strapped down to their tracks, and CM at the top right.
# CM's top plate keeps 3 um from CC's bottom-plate contact and from the spines.
set cc_box [expr {$cc_size + 1.86}]
set x_cc [expr {$x_follower + $cc_box / 2.0}]
foreach name {CC0 CC1} j {0 1} {
    set y_cc [expr {$y_r + ($j + 0.5) * ($cc_size + 0.4) + $j}]
    place $name cap_mim_m3_1 $x_cc $y_cc w $cc_size l $cc_size ccov 20
}
rect metal3 [expr {$x_cc - $cc_box / 2.0}] [expr {$y_cc - $cc_size / 2.0 - 1.5}] [expr {$x_cc + $cc_box / 2.0}] [expr {$y_cc - $cc_size / 2.0}]
set x_cm [expr {$x_follower + $cc_box + 3.0 + $cm_size / 2.0 + 0.73}]
set y_cm [expr {$y_top - $cm_size / 2.0 - 0.2}]
place CM0 cap_mim_m3_1 $x_cm $y_cm w $cm_size l $cm_size ccov 20
foreach net {X SG} dx [list -0.73 [expr {$cc_size / 2.0 + 0.68}]] half {1.0 0.25} {
    set x [expr {$x_cc + $dx}]
    rect metal4 [expr {$x - $half}] $track(fa,$net) [expr {$x + $half}] $y_cc
    via3 $x $track(fa,$net)
    touch fa $net $x
}

# CM's top plate down onto the XC riser, clear of both bottom plates
set y [expr {$y_cm - $cm_size / 2.0 - 2.0}]
rect metal4 [expr {$x_cm - 1.73}] $y [expr {$x_cm + 0.27}] $y_cm
foreach via {via2 via3} { $via $x_right $y }
square metal3 $x_right $y 0.25
set x_end [expr {max($x_end, $x_cm + $cm_size / 2.0 + 2.0)}]

# spines, X between VDD and SG, and OUT up to CM's bottom plate
set table [concat {*}[lmap net {VSS BIAS EN ENB PG SB D OUT VDD X SG} { list $net [lmap key [array names track *,$net] { lindex [split $key ,] 0 }] }]]
set column [columns [expr {$x_end + 1.0}] 0.9 $table]
set x [dict get $column OUT]
rect metal4 [expr {$x_cm + $cm_size / 2.0 + 0.43}] [expr {$y_cm - 1.0}] $x [expr {$y_cm + 1.0}]
rect metal4 [expr {$x - 0.22}] $track(fs0,OUT) [expr {$x + 0.22}] [expr {$y_cm + 1.0}]
foreach {net group dx} [list VSS fg0 [dict get $column VSS] EN fg2 [dict get $column EN] VDD fs3 [dict get $column VDD] \
        IN fg2 [expr {$x_follower - 1.0}] OUT fs0 [expr {$x_follower + 2.0}] BIAS fg0 [expr {$x_follower + 2.0}]] {
    terminal follower $net $group $dx
}
finish
set follower_box [bounds]

# ---------------------------------------------------------------- core
begin core

proc instance {cell name box mirror} {
    lassign $box x1 y1 x2 y2
    box values [u [expr {$mirror ? -$x2 : $x1}]] [u $y1] [u [expr {$mirror ? -$x2 : $x1}]] [u $y1]
    getcell $cell
    if {$mirror} { sideways }
    identify $name
    select clear
}

foreach cell {ota follower} { instance $cell ${cell}2 [set ${cell}_box] 0; instance $cell ${cell}1 [set ${cell}_box] 1 }

# a subcell port's place in the core, side 1 left (mirrored), 2 right
proc at {cell net side} { lassign $::port($cell,$net) x y; return [list [expr {$side == 1 ? -$x : $x}] $y] }

# spine from a subcell port to a track of the core
proc riser {cell net side group core} { lassign [at $cell $net $side] x y; spine $core $x [list $y $group] }

group ct $y_ct $ct_slots

# OTA risers: OTA1 takes node 2 on P and VCM on N, OTA2 VCM on P and node 1 on N
foreach side {1 2} nets {{P N2 N VCM Z N1 BIAS BO1} {P VCM N N1 Z N2 BIAS BO2}} {
    foreach {net core} [concat $nets {EN EN VDD VDD VSS VSS}] { riser ota $net $side ct $core }
}

# ---------------------------------------------------------------- resistor banks
# Rs of both OTAs in one bank and RPB in another, ABBA with OTA1 on A. Each
# chain starts and ends on the top heads.

lassign $rs_segment rs_l rs_n
lassign $rpb_segment rpb_l rpb_n
set l_max [expr {max($rs_l, $rpb_l)}]
set y_hb [expr {$y_pi - $l_max - 5.7}]
bank rs -0.75 $y_hb $rs_l [expr {2 * $rs_n + 2}] -1
bank rpb 0.75 $y_hb $rpb_l [expr {2 * $rpb_n + 2}] 1

set heads {}
set slots {-1 {{} {}} 1 {{} {}}}
foreach name {rs rpb} ends {{sp sn} {pb pcas}} {
    set n [dict get $::bank($name) n]
    foreach side {1 2} {
        set bars {}
        for {set i 1} {$i < $n - 1} {incr i} {
            if {([string index ABBA [expr {($i - 1) % 4}]] eq "A") == ($side == 1)} { lappend bars $i }
        }
        set jumps 0
        foreach b0 [lrange $bars 0 end-1] b1 [lrange $bars 1 end] {
            set end [expr {[lsearch $bars $b0] % 2 ? 1 : -1}]
            if {$b1 == $b0 + 1} { link $name $b0 $end; continue }
            set net $name$side.$b0
            set list [dict get $slots $end]
            lset list [expr {$jumps % 2}] end+1 $net
            dict set slots $end $list
            incr jumps
            lappend heads [list $name $b0 $end $net] [list $name $b1 $end $net]
        }
        lappend heads [list $name [lindex $bars 0] 1 [lindex $ends 0]$side] [list $name [lindex $bars end] 1 [lindex $ends 1]$side]
    }
    tiebars $name
}
group bank.b [expr {$y_hb - 2.1}] [dict get $slots -1]
set y [group bank.t [expr {$y_hb + $l_max + 3.7}] [dict get $slots 1]]
group bank.e $y {sp1 sn1 pb1 pcas1 sp2 sn2 pb2 pcas2}
foreach h $heads {
    lassign $h name k end net
    head $name $k $end [expr {[string match *.* $net] ? ($end > 0 ? "bank.t" : "bank.b") : "bank.e"}] $net
}
foreach side {1 2} {
    foreach {net x} $bank_spines { riser ota $net $side bank.e $net$side }
}

# ---------------------------------------------------------------- capacitor array
# C1 (A) and C2 (B) in the inner 4 x 4, dummies on VSS around them. Node 1
# collects in the even gaps and leaves on the left, node 2 in the odd gaps.
# The gaps keep every bus 4.7 um from the other node's top plates, because
# Magic extracts no coupling from a top plate's edge.

lassign $mim_pitch mim_x mim_y
set pattern {ABBA BAAB BAAB ABBA}
set cy0 [expr {$y_side + 14.7}]
proc cx {i} { return [expr {($i - 2.5) * $::mim_x}] }
proc cy {j} { return [expr {$::cy0 + $j * $::mim_y}] }
proc gap {k} { return [expr {$::cy0 + ($k + 0.5) * $::mim_y}] }
set bus1 [expr {[cx 0] - 15.43}]
set bus2 [expr {[cx 5] + 23.43}]

rect metal3 [expr {[cx 0] - 13.43}] [expr {[cy 0] - 14.7}] [expr {[cx 5] + 13.43}] [expr {[cy 5] + 12.7}]
set reach {}
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        place XC_${i}_$j cap_mim_m3_1 [cx $i] [cy $j] w $mim l $mim ccov 20
        set kind D
        if {$i > 0 && $i < 5 && $j > 0 && $j < 5} { set kind [string index [lindex $pattern $j-1] $i-1] }
        if {$kind eq "D"} {
            rect metal4 [expr {[cx $i] + 1.5}] [expr {[cy $j] - 1.0}] [expr {[cx $i] + 13.2}] [expr {[cy $j] + 1.0}]
            continue
        }
        set k [expr {($j - 1) % 2 == ($kind eq "A" ? 0 : 1) ? $j - 1 : $j}]
        rect metal4 [expr {[cx $i] - 1.73}] [cy $j] [expr {[cx $i] + 0.27}] [gap $k]
        dict lappend reach $k [cx $i]
    }
}
dict for {k xs} $reach {
    if {$k % 2 == 0} {
        set x1 [expr {$bus1 - 1.0}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.27}]
    } else {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 1.73}]
        set x2 [expr {$bus2 + 1.0}]
    }
    rect metal4 $x1 [expr {[gap $k] - 0.6}] $x2 [expr {[gap $k] + 0.6}]
}

# node buses down to the core channel
foreach net {N1 N2} bus [list $bus1 $bus2] top {4 3} {
    rect metal4 [expr {$bus - 1.0}] $::track(ct,$net) [expr {$bus + 1.0}] [expr {[gap $top] + 0.6}]
    via3 $bus $::track(ct,$net)
    touch ct $net $bus
}

# VSS strip below the array
set y_strip [expr {[cy 0] - 13.8}]
rect metal4 [expr {[cx 0] - 13.0}] [expr {$y_strip - 0.8}] [expr {[cx 5] + 13.0}] [expr {$y_strip + 0.8}]
for {set x [expr {[cx 0] - 12.0}]} {$x < [cx 5] + 12.0} {set x [expr {$x + 6.0}]} { via3 $x $y_strip }
spine VSS 0 [list ct $y_strip]

# node 2 matching units
set xcd [expr {[cx 5] + 17.43}]
rect metal3 [expr {[cx 5] + 13.0}] [expr {[cy 2] - 4.0}] [expr {$xcd + $cd_size / 2.0 + 1.5}] [expr {[cy 3] + 4.0}]
foreach name {XCD0 XCD1} j {2 3} {
    place $name cap_mim_m3_1 $xcd [cy $j] w $cd_size l $cd_size
    set ytop [expr {[cy $j] + $cd_size / 2.0 + 0.5}]
    rect metal4 [expr {$xcd - 1.5}] [cy $j] [expr {$xcd + 0.5}] [expr {$ytop + 0.8}]
    rect metal4 [expr {$xcd - 1.5}] $ytop [expr {$bus2 + 1.0}] [expr {$ytop + 0.8}]
}

# follower inputs onto the buses
foreach side {1 2} bus [list $bus1 $bus2] {
    lassign [at follower IN $side] x y
    rect metal3 $x [expr {$y - 0.2}] $bus [expr {$y + 0.2}]
    via3 $bus $y
    foreach net {VDD VSS EN} { riser follower $net $side ct $net }
}

# ---------------------------------------------------------------- loss resistor

lassign $r_segment r_l r_n r_tap
bank r [expr {-[lindex $follower_box 2] - 2.45}] $y_side $r_l [expr {$r_n + 2}] -1
for {set k 1} {$k < $r_n} {incr k} { link r $k [expr {$k % 2 ? 1 : -1}] }
head r 1 -1 ct N1
head r $r_tap -1 ct TAP
head r $r_n -1 ct VCM
tiebars r

# ---------------------------------------------------------------- gm3 and the switches
# Above follower 1. The risers run between follower 1 and node 1's bus, and
# the node 1 tracks end on the bus.

lassign $follower_box x1 y1 x2 y2
set y_room [expr {$y2 + 1.0}]
set y $y_room
set x_g -150.0
foreach {name kind units gslots sslots tap} {
    g3tail g3tail {{M6A ITAIL VSS tail} {M5 ITAIL VSS ITAIL} {M6B ITAIL VSS tail}} {ITAIL VSS} {VSS ITAIL tail} VSS
    g3pair g3pair {{M1 TAP tail diode} {M2 VCM tail N1}} {TAP VCM VSS} {VSS tail diode N1} VSS
    g3load g3load {{M3 diode VDD diode} {M4 diode VDD N1}} {diode VDD} {VDD diode N1} VDD
} {
    set y [lindex [tier $name $kind $x_g $y $units $gslots $sslots $tap] 0]
}

# node 1 hold and node 2 park
tier XMHOLD switch -120.0 [expr {$y + 1.0}] {{XMHOLD REL VCM N1}} {REL VDD} {VCM N1} VDD 0
lassign [tier XMPARK switch 110.0 $y_room {{XMPARK REL VREF N2}} {REL VDD} {VREF N2} VDD 0] y x
touch XMPARK.s VREF [expr {$x + 2.0}]

columns [expr {$x_g - 1.0}] -0.9 {ITAIL {g3tail.g g3tail.s} tail {g3tail.s g3pair.s} diode {g3pair.s g3load.g g3load.s}}
foreach {net x groups} {
    VDD -87.0 {g3load.g g3load.s XMHOLD.g ct} VSS -87.9 {g3tail.g g3tail.s g3pair.g g3pair.s ct}
    VCM -88.8 {g3pair.g XMHOLD.s ct} TAP -89.7 {g3pair.g ct} REL -90.6 {XMHOLD.g ct}
    VDD 94.5 {XMPARK.g ct} REL 95.4 {XMPARK.g ct}
} {
    spine $net $x $groups
}
foreach group {g3pair.s g3load.s XMHOLD.s XMPARK.s} bus [list $bus1 $bus1 $bus1 $bus2] {
    set net [expr {$bus < 0 ? "N1" : "N2"}]
    touch $group $net $bus
    via3 $bus $::track($group,$net)
    rect metal4 [expr {$bus - 1.0}] $::track(ct,$net) [expr {$bus + 1.0}] [expr {$::track($group,$net) + 0.6}]
}

# ---------------------------------------------------------------- ports
finish

set index 0
foreach net {VDD VSS VCM VREF N1 N2 W1 W2 BO1 BF1 BO2 BF2 ITAIL EN REL} {
    switch -glob $net {
        W? { lassign [at follower OUT [string index $net 1]] x y }
        BF? { lassign [at follower BIAS [string index $net 2]] x y }
        VREF { set x [lindex [ends XMPARK.s,VREF] 1]; set y $::track(XMPARK.s,VREF) }
        ITAIL { set x [lindex [ends g3tail.g,ITAIL] 0]; set y $::track(g3tail.g,ITAIL) }
        default { set x [lindex [ends ct,$net] 0]; set y $::track(ct,$net) }
    }
    square metal3 $x $y 0.2
    label $net c metal3
    port make [incr index]
}

select top cell
writeall force
