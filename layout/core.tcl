# napquad core, drawn from the kit's device generators
# Run in the output folder: magic -dnull -noconsole -rcfile <sky130A.magicrc> core.tcl

# unit devices: device, w, l, fingers
array set unit {
    nsink  {nfet_01v8 2 8 1}
    psource {pfet_01v8 1 4 1}
    pcasc  {pfet_01v8 1 0.5 1}
    enable {pfet_01v8 0.42 0.15 1}
    pair   {nfet_01v8_lvt 10 1 1}
    tailc  {nfet_01v8_lvt 10 1 2}
    ncasc  {nfet_01v8 4 1 1}
    ndiode {nfet_01v8 1 4 1}
    ldiode {nfet_01v8_lvt 1 4 1}
    g3tail {nfet_01v8 4 8 1}
    g3pair {nfet_01v8 16 4 1}
    g3load {pfet_01v8 4 4 1}
    switch {pfet_01v8 0.42 2 1}
}

# follower units: name, kind, count, gate, source, drain
array set unit {fsink {nfet_01v8 2 4 1} follow {nfet_01v8_lvt 20 1 10}}
set follower_units {
    MB fsink   1 BIAS VSS BIAS
    MS fsink  15 BIAS VSS OUT
    MF follow  1 IN   OUT VDD
}
set moscap_room {40 40}

# resistors: segment length and count per OTA, R's segments and its tap
set rs_segment {29.6 8}
set rpb_segment {30 10}
set r_segment {202 16 14}

# capacitor array: unit size, pitch, top-plate coverage, node 2 matching units
set mim 25
set mim_pitch {27.5 35.6}
set cd_size 5

drc off
units internal
snap internal
cellname rename (UNNAMED) core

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
proc tapcon {x y} { square mcon $x $y 0.085; square metal1 $x $y 0.145 }

# cells and their tracks

proc begin {cell} {
    load $cell
    array unset ::track
    array unset ::span
}

proc bounds {} {
    select top cell
    set b [lmap v [box values] { expr {$v / 200.0} }]
    select clear
    return $b
}

# generated device or placed cell centred at (x, y); returns the half extents of its box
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
    if {![info exists ::ring($kind)]} {
        lassign $::unit($kind) device w l nf
        lassign [place probe $device 0 0 w $w l $l nf $nf] hw hh
        select cell probe
        delete
        set ::ring($kind) [list [expr {$hw - $::inset}] [expr {$hh - $::inset}]]
    }
    return $::ring($kind)
}

# MOS unit with its tap ring's left edge at x; returns the ring's right edge
proc mos {name kind x y {flip 0}} {
    lassign $::unit($kind) device w l nf
    lassign [ring $kind] xo yo
    set xc [expr {$x + $xo}]
    place $name $device $xc $y w $w l $l nf $nf
    set bar [expr {[string match nfet* $device] ? 0.16 : 0.205}]
    set ::dev($name) [dict create x $xc y $y w $w p [expr {$l + 0.29}] nf $nf flip $flip bar $bar xo $xo yo $yo]
    return [expr {$x + 2 * $xo}]
}

proc group {name y0 slots} {
    set y [expr {$y0 + 0.4}]
    foreach slot $slots {
        foreach net $slot { set ::track($name,$net) $y }
        set y [expr {$y + 0.8}]
    }
    return $y
}

proc touch {name net x} {
    if {![info exists ::track($name,$net)]} { error "no track $net in $name" }
    lappend ::span($name,$net) $x
}

proc ends {key} { return [list [tcl::mathfunc::min {*}$::span($key)] [tcl::mathfunc::max {*}$::span($key)]] }

# tracks are painted last, over every x that touched them
proc finish {} {
    foreach key [array names ::span] {
        lassign [ends $key] lo hi
        set y $::track($key)
        rect metal3 [expr {$lo - 0.25}] [expr {$y - 0.2}] [expr {max($hi, $lo + 0.6) + 0.25}] [expr {$y + 0.2}]
    }
}

# metal2 from a via1 at (x, y) to the net's track
proc stub {x y name net} {
    via1 $x $y
    set ty $::track($name,$net)
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $ty
    via2 $x $ty
    touch $name $net $x
}

# metal4 through tracks (group names) or plain heights, with a via3 at each
proc spine {net x items} {
    set ys {}
    foreach item $items {
        if {[string is double -strict $item]} {
            set y $item
        } else {
            lassign [split $item /] group name
            if {$name eq ""} { set name $net }
            set y $::track($group,$name)
            touch $group $name $x
        }
        via3 $x $y
        lappend ys $y
    }
    rect metal4 [expr {$x - 0.22}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.22}] [tcl::mathfunc::max {*}$ys]
}

# a track end that the level above connects to
proc terminal {cell net name x} {
    touch $name $net $x
    set ::port($cell,$net) [list $x $::track($name,$net)]
}

# MOS terminals

# source or drain strip k, through its end away from the gate contact
proc sd {name k group net} {
    dict with ::dev($name) {}
    stub [expr {$x + ($k - $nf / 2.0) * $p}] [expr {$y + ($flip ? -1 : 1) * ($w / 2.0 - 0.16)}] $group $net
}

proc gate {name f group net} {
    dict with ::dev($name) {}
    stub [expr {$x + ($f + 0.5 - $nf / 2.0) * $p}] [expr {$y - ($flip ? -1 : 1) * ($w / 2.0 + $bar + 0.16)}] $group $net
}

# tap ring strap on side -1 (left) or 1 (right), by default towards the gate side
proc strap {name side group net {sign 0}} {
    dict with ::dev($name) {}
    if {$sign == 0} { set sign [expr {$flip ? 1 : -1}] }
    set xs [expr {$x + $side * ($xo - 0.085)}]
    set yc [expr {$y + $sign * ($yo - 0.4)}]
    set yv [expr {$y + $sign * ($yo + 0.5)}]
    tapcon $xs $yc
    rect metal1 [expr {$xs - 0.145}] $yc [expr {$xs + 0.145}] $yv
    stub $xs $yv $group $net
}

# a device with every strip, gate and its left strap wired
proc single {name kind x y strips ggroup gatenet sgroup ring {flip 1}} {
    set right [mos $name $kind $x $y $flip]
    set k 0
    foreach net $strips { sd $name $k $sgroup $net; incr k }
    for {set f 0} {$f < [llength $strips] - 1} {incr f} { gate $name $f $ggroup $gatenet }
    strap $name -1 $ggroup $ring
    return $right
}

# a row of single-finger units whose tap rings overlap; a unit is {name gate source drain}
proc row {kind x y units sgroup ggroup ring {flip 0}} {
    foreach unit $units {
        lassign $unit name g s d
        set right [mos $name $kind $x $y $flip]
        sd $name 0 $sgroup $s
        sd $name 1 $sgroup $d
        gate $name 0 $ggroup $g
        strap $name -1 $ggroup $ring
        set x [expr {$right - 0.17}]
    }
    strap $name 1 $ggroup $ring
    return [expr {$x + 0.17}]
}

proc dummies {units net} {
    set name [lindex $units 0 0]
    return [concat [list [list ${name}_D0 $net $net $net]] $units [list [list ${name}_D1 $net $net $net]]]
}

# isolated p-well: deep n-well, n-well ring and strips, n-tap along the bottom
# (tapside -1) or top edge; returns the tap's y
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

# resistor banks: n bars of one generator cell, 0.83 um apart

# bank with its bottom heads at y; side -1 puts its right edge at x, 1 its
# left edge, 0 its centre
proc bank {name x y l n {side 0}} {
    set y [expr {$y + $l / 2.0 + 1.6}]
    lassign [place $name res_high_po_0p35 $x $y l $l nx $n guard 1] hw
    set x [expr {$x + $side * $hw}]
    centre $name $x $y
    set ::bank($name) [dict create x $x y $y l $l n $n]
}

proc barx {name k} {
    dict with ::bank($name) {}
    return [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}]
}

proc heady {name end} {
    dict with ::bank($name) {}
    return [expr {$y + $end * ($l / 2.0 + 1.6)}]
}

proc head {name k end group net} { stub [barx $name $k] [heady $name $end] $group $net }

proc link {name k end} {
    set y [heady $name $end]
    rect metal1 [expr {[barx $name $k] - 0.125}] [expr {$y - 0.3}] [expr {[barx $name [expr {$k + 1}]] + 0.125}] [expr {$y + 0.3}]
}

# dummy bar with both heads on the bank's tap ring (side -1 left, 1 right)
proc tiebar {name k side} {
    set x [barx $name $k]
    set xr [expr {$x + $side * 0.74}]
    foreach end {1 -1} {
        set y [heady $name $end]
        tapcon $xr $y
        rect metal1 [expr {min($x, $xr) - 0.125}] [expr {$y - 0.145}] [expr {max($x, $xr) + 0.125}] [expr {$y + 0.145}]
    }
}

# ---------------------------------------------------------------- OTA
# Drawn once as OTA2, right of the axis with its inner edge at x_in, and
# placed mirrored as OTA1. The pair row sits on top next to the axis, the
# PFET row under it shares one channel with it, so fold and Z stay local.

set x_in 23.5
set bank_spines {sp 19.5 sn 20.4 pb 21.3 pcas 22.2}

begin ota
set yo_n [lindex [ring nsink] 1]
set yo_p [lindex [ring psource] 1]
lassign [ring pair] xo_i yo_i

# Where stubs reach one channel from both sides, the tracks reached from below
# come first, so two stubs on one x never overlap. A net that both rows of the
# shared channel reach gets a track on each side (suffix u for the upper).
set y [group g1 0 {VSS BIAS}]
set y_n1 [expr {$y + $yo_n + 0.75}]
set y [group m1 [expr {$y_n1 + $yo_n + 0.3}] {zx tp tn pcas BIAS VSS}]
set y_n2 [expr {$y + $yo_n + 0.75}]
set y [group m2 [expr {$y_n2 + $yo_n + 0.3}] {VSS zx tp tn pcas pb EN VDD}]
set y_p [expr {$y + $yo_p + 0.75}]
set y [group pi [expr {$y_p + $yo_p + 0.3}] {pbx ncx pb ncas fold VDD Z VSS Zu VDDu foldu ncasu zx tp tn sn sp ncm}]
set y_pi $y
set y_i [expr {$y + $yo_i + 2.33}]
set y_ota [group ct_o [expr {$y_i + $yo_i + 3.08}] {VSS BIAS ncas ncm N P}]

# sinks, tails and bias mirrors in two rows
set kinds {S {BIAS VSS zx} B {BIAS VSS pcas} P {BIAS VSS tp} N {BIAS VSS tn} M {BIAS VSS BIAS} D {VSS VSS VSS}}
set x_out 0
foreach order {DSBPNNPPNMSD DSBNPPNNPSDD} y_row [list $y_n1 $y_n2] sgroup {m1 m2} ggroup {g1 m1} r {1 2} {
    set units {}
    set i 0
    foreach c [split $order ""] { lappend units [list N${r}_$i {*}[dict get $kinds $c]]; incr i }
    set x_out [expr {max($x_out, [row nsink $x_in $y_row $units $sgroup $ggroup VSS])}]
}

# PFET row: cascodes next to the axis, then the fold source, then the enable switch
set units {{MPBC0 pcas pbx pb}}
foreach i {0 1 2 3} { lappend units [list MPC$i pcas fold Z] }
lappend units {MPBC1 pcas pbx pb}
set x [row pcasc $x_in $y_p [dummies $units VDD] pi m2 VDD]
set units {{MPB0 pb VDD pbx} {MPN1 pb VDD ncx}}
for {set i 0} {$i < 10} {incr i} { lappend units [list MPS$i pb VDD fold] }
lappend units {MPN2 pb ncx ncas} {MPB1 pb VDD pbx}
set x [row psource [expr {$x + 1.2}] $y_p [dummies $units VDD] pi m2 VDD]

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
rect nwell [expr {$x_in - 0.6}] [expr {$y_p - $yo_p - 0.4}] [expr {$x + 0.6}] [expr {$y_p + $yo_p + 0.4}]
set x_out [expr {max($x_out, $x)}]

# input pair ABBA in three p-well islands, body on source
set x [expr {$x_in + 2.28}]
set strips {}
foreach {name side gap} {M1A P 2.56 M2A N -0.17 M2B N 2.56 M1B P 0} {
    set right [mos $name pair $x $y_i 1]
    if {$side eq "P"} { set nets {sp VDDu} } else { set nets {sn foldu} }
    sd $name 0 pi [lindex $nets 0]
    sd $name 1 pi [lindex $nets 1]
    gate $name 0 ct_o $side
    strap $name -1 pi [lindex $nets 0] -1
    if {$gap > 0} { lappend strips [expr {$right + $gap / 2.0}] }
    set x [expr {$right + $gap}]
}
set x2 [expr {$x + 2.28}]
set yt [island $x_in [expr {$y_i - $yo_i - 2.28}] $x2 [expr {$y_i + $yo_i + 2.28}] $strips -1]
foreach name {M1A M1B} { stub [expr {[dict get $::dev($name) x] + 0.645}] $yt pi VDDu }
spine fold [expr {$x_in + 10.0}] {pi pi/foldu}
spine Z [expr {$x_in + 17.0}] {pi pi/Zu}

# split tail cascodes, output sink cascode and its bias diodes
set x [expr {$x2 + 1.5}]
set x [single KP tailc $x $y_i {tp sp tp} ct_o BIAS pi VSS]
spine tp [expr {[dict get $::dev(KP) x]}] {m1 m2 pi}
set x [single KN tailc [expr {$x + 0.6}] $y_i {tn sn tn} ct_o BIAS pi VSS]
spine tn [expr {[dict get $::dev(KN) x]}] {m1 m2 pi}
set x [single MNC ncasc [expr {$x + 0.6}] $y_i {zx Zu} ct_o ncas pi VSS]
spine zx [expr {[dict get $::dev(MNC) x]}] {m1 m2 pi}
set x [single MND2 ndiode [expr {$x + 0.6}] $y_i {VSS ncm} ct_o ncm pi VSS]
spine ncm [expr {[dict get $::dev(MND2) x]}] {pi ct_o}

# The LVT diode has its body on its source, so it gets a p-well island of its own.
lassign [ring ldiode] xo yo
set x1 [expr {$x + 2.0}]
set x [single MND1 ldiode [expr {$x1 + 2.28}] $y_i {ncm ncasu} ct_o ncas pi ncm]
spine ncas [expr {[dict get $::dev(MND1) x]}] {pi pi/ncasu ct_o}
set yt [island $x1 [expr {$y_i - $yo - 2.28}] [expr {$x + 2.28}] [expr {$y_i + $yo + 2.28}] {} -1]
stub [expr {$x1 + 1.0}] $yt pi VDDu

# spines at the outer edge
set x [expr {$x_out + 1.0}]
foreach {net groups} {VSS {g1 m1 m2 pi ct_o} BIAS {g1 m1 ct_o} VDD {m2 pi pi/VDDu} pb {m2 pi} pcas {m1 m2}} {
    spine $net $x $groups
    set x [expr {$x + 0.9}]
}

# ports: the risers into the core channel, and the resistor bank's spines
foreach {net group dx} {P ct_o 6.0 N ct_o 8.0 BIAS ct_o 12.0 EN m2 14.0 VDD pi 16.1 Z pi 17.0 VSS pi 17.9} {
    terminal ota $net $group [expr {$x_in + $dx}]
}
foreach {net x} $bank_spines {
    terminal ota $net [expr {$net eq "pcas" ? "m2" : "pi"}] $x
}
finish
set ota_box [bounds]

# ---------------------------------------------------------------- follower
# Drawn once as follower 2, right of node 2's bus, and placed mirrored as
# follower 1. Its sinks are two rows with end dummies, the follower device
# sits in its own p-well above them.

set y_ct [expr {$y_ota + 0.4}]
set ct_slots {{BO1 BO2} EN REL VCM N1 VSS N2 VDD TAP}
set y_side [expr {$y_ct + 0.4 + [llength $ct_slots] * 0.8 + 0.6}]
set x_follower 99.0

begin follower
set sinks {}
foreach {name kind count g s d} $follower_units {
    if {$s eq "VSS"} {
        for {set i 0} {$i < $count} {incr i} { lappend sinks [list $name$i $g $s $d] }
    } else {
        set device [list $name $kind $g $s $d]
    }
}
set mirror [lsearch -inline -index 3 $sinks BIAS]
set rest [lsearch -all -inline -not -index 3 $sinks BIAS]
set half [expr {[llength $sinks] / 2}]
set rows [list [linsert [lrange $rest 0 [expr {$half - 2}]] [expr {$half / 2}] $mirror] [lrange $rest [expr {$half - 1}] end]]
set sink_kind [lindex $follower_units 1]
set yo [lindex [ring $sink_kind] 1]
set y [group fg [expr {$y_side}] {VSS BIAS}]
set y_r1 [expr {$y + $yo + 0.75}]
set y [group fs [expr {$y_r1 + $yo + 0.3}] {OUT BIAS VSS}]
set y_r2 [expr {$y + $yo + 0.75}]
set y [group fs2 [expr {$y_r2 + $yo + 0.3}] {VSS OUT IN}]
set x_end [row $sink_kind $x_follower $y_r1 [dummies [lindex $rows 0] VSS] fs fg VSS]
row $sink_kind $x_follower $y_r2 [dummies [lindex $rows 1] VSS] fs2 fs VSS

# follower device, body on the output
lassign $device name kind g s d
lassign [ring $kind] xo yo
set nf [lindex $::unit($kind) 3]
set x [expr {($x_follower + $x_end) / 2.0 - $xo}]
set y_f [expr {$y + 0.5 + $yo + 2.28 + 0.5}]
mos $name $kind $x $y_f
set yt [island [expr {$x - 2.28}] [expr {$y_f - $yo - 2.28}] [expr {$x + 2 * $xo + 2.28}] [expr {$y_f + $yo + 2.28}] {} 1]
set y_top [group fs3 [expr {$y_f + $yo + 0.3}] [list VDD $s]]
for {set k 0} {$k <= $nf} {incr k} { sd $name $k fs3 [expr {$k % 2 ? $d : $s}] }
for {set f 0} {$f < $nf} {incr f} { gate $name $f fs2 $g }
strap $name -1 fs2 $s
strap $name 1 fs2 $s
stub [expr {$x - 1.28}] $yt fs3 VDD

set x [expr {$x_end + 1.0}]
foreach {net groups} {VSS {fg fs fs2} BIAS {fg fs} OUT {fs fs2 fs3}} {
    spine $net $x $groups
    set x [expr {$x + 0.9}]
}
terminal follower VSS fg [expr {$x_end + 1.0}]
terminal follower VDD fs3 $x
terminal follower IN fs2 [expr {$x_follower - 1.0}]
terminal follower OUT fs [expr {$x_follower + 2.0}]
terminal follower BIAS fg [expr {$x_follower + 2.0}]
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

instance ota ota2 $ota_box 0
instance ota ota1 $ota_box 1
instance follower follower2 $follower_box 0
instance follower follower1 $follower_box 1

# a subcell port's place in the core, side 1 left (mirrored), 2 right
proc at {cell net side} {
    lassign $::port($cell,$net) x y
    return [list [expr {$side == 1 ? -$x : $x}] $y]
}

group ct $y_ct $ct_slots

# OTA risers: OTA1 takes node 2 on P and VCM on N, OTA2 VCM on P and node 1 on N
foreach side {1 2} nets {{P N2 N VCM Z N1 BIAS BO1} {P VCM N N1 Z N2 BIAS BO2}} {
    foreach {net core} [concat $nets {EN EN VDD VDD VSS VSS}] {
        lassign [at ota $net $side] x y
        spine $core $x [list $y ct]
    }
}

# ---------------------------------------------------------------- resistor bank
# Both OTAs' Rs in one bank and their RPB in another, side by side on the
# axis. Segments alternate ABBA (A for OTA1), dummy bars at both ends. Each
# chain starts and ends on the top heads. Neighbouring bars of one chain are
# joined in metal1, the others through two tracks at each end.

lassign $rs_segment rs_l rs_n
lassign $rpb_segment rpb_l rpb_n
set rs_bars [expr {2 * $rs_n + 2}]
set rpb_bars [expr {2 * $rpb_n + 2}]
set y_hb [expr {$y_pi - max($rs_l, $rpb_l) - 5.7}]
set y [expr {$y_hb + max($rs_l, $rpb_l) + 3.2}]
bank rs -0.75 $y_hb $rs_l $rs_bars -1
bank rpb 0.75 $y_hb $rpb_l $rpb_bars 1

set chains {}
set slots [dict create -1 {{} {}} 1 {{} {}}]
foreach name {rs rpb} ends {{sp sn} {pb pcas}} {
    set n [dict get $::bank($name) n]
    foreach side {1 2} {
        set bars {}
        for {set i 1} {$i < $n - 1} {incr i} {
            if {([string index ABBA [expr {($i - 1) % 4}]] eq "A") == ($side == 1)} { lappend bars $i }
        }
        set jumps 0
        for {set i 0} {$i < [llength $bars] - 1} {incr i} {
            set b0 [lindex $bars $i]
            set b1 [lindex $bars [expr {$i + 1}]]
            set end [expr {$i % 2 ? 1 : -1}]
            if {$b1 == $b0 + 1} { link $name $b0 $end; continue }
            set net $name$side.$i
            set list [dict get $slots $end]
            lset list [expr {$jumps % 2}] end+1 $net
            dict set slots $end $list
            lappend chains [list $name $net $end $b0 $b1]
            incr jumps
        }
        lappend chains [list $name [lindex $ends 0]$side 0 [lindex $bars 0]] [list $name [lindex $ends 1]$side 0 [lindex $bars end]]
    }
    tiebar $name 0 -1
    tiebar $name [expr {$n - 1}] 1
}
group bank.b [expr {$y_hb - 2.1}] [dict get $slots -1]
set y [group bank.t [expr {$y + 0.5}] [dict get $slots 1]]
group bank.e $y {sp1 sn1 pb1 pcas1 sp2 sn2 pb2 pcas2}
foreach chain $chains {
    lassign $chain name net end b0 b1
    if {$end == 0} {
        head $name $b0 1 bank.e $net
    } else {
        set group [expr {$end > 0 ? "bank.t" : "bank.b"}]
        head $name $b0 $end $group $net
        head $name $b1 $end $group $net
    }
}
foreach side {1 2} {
    foreach {net x} $bank_spines {
        lassign [at ota $net $side] x y
        spine $net$side $x [list $y bank.e]
    }
}

# ---------------------------------------------------------------- capacitor array
# C1 (A) and C2 (B) common-centroid in the inner 4 x 4, a ring of dummies with
# both plates on VSS, bottom plates on one metal3 sheet. Node 1 collects in the
# even gaps between rows and leaves on the left, node 2 in the odd gaps and
# leaves on the right. The gaps are wide enough that every bus keeps 4.7 um
# from the other node's top plates, because Magic extracts no coupling from a
# top plate's edge.

lassign $mim_pitch mim_x mim_y
set pattern {ABBA BAAB BAAB ABBA}
set cy0 [expr {$y_side + 14.7}]
proc cx {i} { return [expr {($i - 2.5) * $::mim_x}] }
proc cy {j} { return [expr {$::cy0 + $j * $::mim_y}] }
proc gap {k} { return [expr {([cy $k] + [cy [expr {$k + 1}]]) / 2.0}] }
set bus1 [expr {[cx 0] - 13.43 - 2.0}]
set bus2 [expr {[cx 5] + 13.43 + 8.0 + 2.0}]

rect metal3 [expr {[cx 0] - 13.43}] [expr {[cy 0] - 14.7}] [expr {[cx 5] + 13.43}] [expr {[cy 5] + 12.7}]
set reach [dict create]
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        place XC_${i}_$j cap_mim_m3_1 [cx $i] [cy $j] w $mim l $mim ccov 20
        set kind D
        if {$i > 0 && $i < 5 && $j > 0 && $j < 5} {
            set kind [string index [lindex $pattern [expr {$j - 1}]] [expr {$i - 1}]]
        }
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
    set yg [gap $k]
    if {$k % 2 == 0} {
        rect metal4 [expr {$bus1 - 1.0}] [expr {$yg - 0.6}] [expr {[tcl::mathfunc::max {*}$xs] + 0.27}] [expr {$yg + 0.6}]
    } else {
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 1.73}] [expr {$yg - 0.6}] [expr {$bus2 + 1.0}] [expr {$yg + 0.6}]
    }
}

# node buses down to the core channel
rect metal4 [expr {$bus1 - 1.0}] $::track(ct,N1) [expr {$bus1 + 1.0}] [expr {[gap 4] + 0.6}]
via3 $bus1 $::track(ct,N1)
touch ct N1 $bus1
rect metal4 [expr {$bus2 - 1.0}] $::track(ct,N2) [expr {$bus2 + 1.0}] [expr {[gap 3] + 0.6}]
via3 $bus2 $::track(ct,N2)
touch ct N2 $bus2

# VSS: metal3 sheet to a metal4 strip below the array, one riser down
set y_strip [expr {[cy 0] - 13.8}]
rect metal4 [expr {[cx 0] - 13.0}] [expr {$y_strip - 0.8}] [expr {[cx 5] + 13.0}] [expr {$y_strip + 0.8}]
for {set x [expr {[cx 0] - 12.0}]} {$x < [cx 5] + 12.0} {set x [expr {$x + 6.0}]} { via3 $x $y_strip }
spine VSS 0 [list ct $y_strip]

# node 2 matching units between the array and its bus
set xcd [expr {[cx 5] + 13.43 + 4.0}]
rect metal3 [expr {[cx 5] + 13.0}] [expr {[cy 2] - 4.0}] [expr {$xcd + $cd_size / 2.0 + 1.5}] [expr {[cy 3] + 4.0}]
foreach name {XCD0 XCD1} j {2 3} {
    place $name cap_mim_m3_1 $xcd [cy $j] w $cd_size l $cd_size
    set ytop [expr {[cy $j] + $cd_size / 2.0 + 0.5}]
    rect metal4 [expr {$xcd - 1.5}] [cy $j] [expr {$xcd + 0.5}] [expr {$ytop + 0.8}]
    rect metal4 [expr {$xcd - 1.5}] $ytop [expr {$bus2 + 1.0}] [expr {$ytop + 0.8}]
}

# followers' inputs straight onto the node buses
foreach side {1 2} bus [list $bus1 $bus2] {
    lassign [at follower IN $side] x y
    rect metal3 [expr {min($x, $bus)}] [expr {$y - 0.2}] [expr {max($x, $bus)}] [expr {$y + 0.2}]
    via3 $bus $y
    foreach net {VDD VSS} {
        lassign [at follower $net $side] x y
        spine $net $x [list $y ct]
    }
}

# ---------------------------------------------------------------- loss resistor
# Sixteen units in one bank, joined at alternate ends in metal1, a dummy bar at
# each side. Node 1 at bar 1, the tap on the bottom link after unit fourteen.

lassign $r_segment r_l r_n r_tap
set r_bars [expr {$r_n + 2}]
set r_x -168.0
bank r $r_x $y_side $r_l $r_bars
for {set k 1} {$k < $r_n} {incr k} { link r $k [expr {$k % 2 ? 1 : -1}] }
head r 1 -1 ct N1
head r $r_tap -1 ct TAP
head r $r_n -1 ct VCM
tiebar r 0 -1
tiebar r [expr {$r_bars - 1}] 1

# ---------------------------------------------------------------- gm3 and the switches
# Above follower 1 and the room left for its capacitor. Their risers run in a
# strip between follower 1 and node 1's bus, and their node 1 tracks end on it.

lassign $moscap_room room_w room_h
set y [expr {[lindex $follower_box 3] + $room_h + 1.0}]
set x_g -150.0
foreach {kind units sg gg ggslots sgslots} {
    g3tail {{M6A ITAIL VSS tail} {M5 ITAIL VSS ITAIL} {M6B ITAIL VSS tail}} ng.s0 ng.g0 {ITAIL VSS} {VSS ITAIL tail}
    g3pair {{M1 TAP tail diode} {M2 VCM tail N1}} ng.s1 ng.g1 {TAP VCM VSS} {VSS tail diode N1}
    g3load {{M3 diode VDD diode} {M4 diode VDD N1}} ng.s2 ng.g2 {diode VDD} {VDD diode N1}
} {
    set tap [expr {[string match pfet* [lindex $::unit($kind) 0]] ? "VDD" : "VSS"}]
    set yo [lindex [ring $kind] 1]
    set y [group $gg $y $ggslots]
    set y_row [expr {$y + $yo + 0.75}]
    set y [group $sg [expr {$y_row + $yo + 0.3}] $sgslots]
    set x [row $kind $x_g $y_row [dummies $units $tap] $sg $gg $tap]
    if {$tap eq "VDD"} { rect nwell [expr {$x_g - 0.4}] [expr {$y_row - $yo - 0.4}] [expr {$x + 0.4}] [expr {$y_row + $yo + 0.4}] }
}

set yo [lindex [ring switch] 1]
set y [group hd.g [expr {$y + 1.0}] {REL VDD}]
set y_row [expr {$y + $yo + 0.75}]
group hd.s [expr {$y_row + $yo + 0.3}] {VCM N1}
set x [row switch -120.0 $y_row {{XMHOLD REL VCM N1}} hd.s hd.g VDD]
rect nwell -120.4 [expr {$y_row - $yo - 0.4}] [expr {$x + 0.4}] [expr {$y_row + $yo + 0.4}]

set x [expr {$x_g - 1.0}]
foreach {net groups} {ITAIL {ng.g0 ng.s0} tail {ng.s0 ng.s1} diode {ng.s1 ng.g2 ng.s2}} {
    spine $net $x $groups
    set x [expr {$x - 0.9}]
}
foreach {net x groups} {
    VDD -87.0 {ng.g2 ng.s2 hd.g ct} VSS -87.9 {ng.g0 ng.s0 ng.g1 ng.s1 ct}
    VCM -88.8 {ng.g1 hd.s ct} TAP -89.7 {ng.g1 ct} REL -90.6 {hd.g ct}
} {
    spine $net $x $groups
}
foreach group {ng.s1 ng.s2 hd.s} {
    touch $group N1 $bus1
    via3 $bus1 $::track($group,N1)
}

# park switch above follower 2 and its room
set y [expr {[lindex $follower_box 3] + $room_h + 1.0}]
set y [group pk.g $y {REL VDD}]
set y_row [expr {$y + $yo + 0.75}]
group pk.s [expr {$y_row + $yo + 0.3}] {VREF N2}
set x [row switch 110.0 $y_row {{XMPARK REL VREF N2}} pk.s pk.g VDD]
rect nwell 109.6 [expr {$y_row - $yo - 0.4}] [expr {$x + 0.4}] [expr {$y_row + $yo + 0.4}]
spine VDD 94.5 {pk.g ct}
spine REL 95.4 {pk.g ct}
touch pk.s N2 $bus2
via3 $bus2 $::track(pk.s,N2)
touch pk.s VREF [expr {$x + 2.0}]

# ---------------------------------------------------------------- ports
finish

set index 0
foreach net {VDD VSS VCM VREF N1 N2 W1 W2 BO1 BF1 BO2 BF2 ITAIL EN REL} {
    switch -glob $net {
        W? { lassign [at follower OUT [string index $net 1]] x y }
        BF? { lassign [at follower BIAS [string index $net 2]] x y }
        VREF { set x [lindex [ends pk.s,VREF] 1]; set y $::track(pk.s,VREF) }
        ITAIL { set x [lindex [ends ng.g0,ITAIL] 0]; set y $::track(ng.g0,ITAIL) }
        default { set x [lindex [ends ct,$net] 0]; set y $::track(ct,$net) }
    }
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c metal3
    port make [incr index]
}

select top cell
writeall force
