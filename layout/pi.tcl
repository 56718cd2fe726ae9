set out build/layout
file mkdir $out
cd $out
drc off
snap internal
load pi

proc u {x} {expr {int(round($x * 200.0))}}

# RULES (um)
set pitch 0.48       ;# metal2 track pitch, 0.32 track for the via1 end enclosure and 0.16 space
set edge 0.46        ;# channel edge to first track centre
set cm1 0.14
set cm2 0.14
set cm3 0.30

# GEOMETRY RECORD
# Every stub, track and vertical is kept with its net, so that a short between two
# nets is reported here with its place instead of as an LVS mismatch.
set wires {}
proc paintrect {layer x0 y0 x1 y1} {
    box [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}
proc wire {layer net x0 y0 x1 y1} {
    global wires
    paintrect $layer $x0 $y0 $x1 $y1
    lappend wires [list $layer $net $x0 $y0 $x1 $y1]
}
proc via1 {x y} {paintrect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc via2 {x y} {paintrect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
proc via3 {x y} {paintrect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

# Two vias of one net closer than the cut spacing become one: the second stub is bridged
# to the first on metal1. Vias of different nets that close are an error.
set vias [dict create]
proc via {kind x y net} {
    global vias
    set key [list $kind [format %.3f $y]]
    set min [expr {$kind eq "via1" ? 0.32 : 0.48}]
    if {[dict exists $vias $key]} {
        foreach v [dict get $vias $key] {
            lassign $v vx vn
            set d [expr {abs($vx - $x)}]
            if {$d < 1e-6} return
            if {$d >= $min} continue
            if {$vn ne $net} {error "$kind of $net at ($x, $y) is too close to $vn"}
            paintrect metal1 [expr {min($x, $vx) - 0.13}] [expr {$y - 0.16}] [expr {max($x, $vx) + 0.13}] [expr {$y + 0.16}]
            return
        }
    }
    dict lappend vias $key [list $x $net]
    $kind $x $y
}

proc checkwires {} {
    global wires cm1 cm2 cm3
    set space [dict create metal1 $cm1 metal2 $cm2 metal3 $cm3]
    set bad 0
    foreach layer {metal1 metal2 metal3} {
        set s [dict get $space $layer]
        set list {}
        foreach w $wires {if {[lindex $w 0] eq $layer} {lappend list $w}}
        set list [lsort -real -index 2 $list]
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] l na ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] l nb bx0 by0 bx1 by1
                if {$bx0 >= $ax1 + $s - 1e-6} break
                if {$na eq $nb} continue
                if {$by0 < $ay1 + $s - 1e-6 && $ay0 < $by1 + $s - 1e-6} {
                    puts "SHORT $layer $na ($ax0 $ay0 $ax1 $ay1) $nb ($bx0 $by0 $bx1 $by1)"
                    incr bad
                }
            }
        }
    }
    if {$bad} {error "$bad wire conflicts"}
}

# GENERATED DEVICES
# One generator call per size; later copies of the same size are placed from its cell.
set cells [dict create]
proc place {name device params ox oy} {
    global cells
    set key "$device $params"
    box 0 0 0 0
    if {[dict exists $cells $key]} {
        getcell [dict get $cells $key]
        identify $name
    } else {
        magic::gencell sky130::$device $name {*}$params
        dict set cells $key [instance list celldef $name]
    }
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {[u $ox] - ($x1 - $x0) / 2}] [expr {[u $oy] - ($y1 - $y0) / 2}]
    select clear
}

# ROWS AND CHANNELS
# Wires run in channels between the device rows. Metal1 stubs leave each terminal, metal2
# tracks run along the channel and metal3 verticals join the channels. Metal4 only reaches
# the MIM top plates. Stack from the bottom. A row has its reference line (the diffusion edge on the side
# where sources and drains leave, or its bottom) and its extent below and above it.
set stack {G0 PAS G PAIR A SW B TAIL T NROW M PROW PD CAPS}
set extent [dict create \
    PAS {0 17.8} PAIR {-4.39 0.9} SW {-0.9 4.39} TAIL {-0.9 5.39} \
    NROW {-0.9 0.89} PROW {-1.635 1.1} CAPS {0 8.5}]

# Track order in each channel, bottom first. Nets not listed share the pool rows. A shield
# is a VSS track the width of the channel: the outputs and the four gate lines each run
# between two, so that none couples to another and all see the same load.
set order [dict create \
    G0   {VDD vbias} \
    G    {vbias VSS outp shield outn shield gate_ip shield gate_in shield gate_qp shield gate_qn shield} \
    A    {VSS outp shield outn shield pool} \
    B    {pool t0 t1 t2 t3 t4 t5 t6 t7 vbias ibias VSS} \
    T    {ibias VSS pool} \
    M    {sign_i_late sign_i_late_b sign_q_late sign_q_late_b pool} \
    PD   {pool VDD VSS}]

# pins: channel net x layer row yoffset reach
set pins {}
set verticals {}
set devs {}
proc pin {channel net x layer row yoff {reach ""}} {
    global pins
    lappend pins [list $channel $net $x $layer $row $yoff $reach]
}
proc vertical {net x channels} {
    global verticals
    lappend verticals [list $net $x $channels]
}

# MOSFET
# nfets in rows with the gate up (SW, TAIL, NROW) or down (PAIR), pfets with the gate down.
# The gate stub leaves on the gate side, source and drain stubs on the other.
proc mos {name model w l row x left gate right {reach {}}} {
    lassign $reach side far
    set reachleft [expr {$side eq "left" ? $far : ""}]
    set reachright [expr {$side eq "right" ? $far : ""}]
    global devs
    set up [expr {$row eq "PAIR" || $row eq "PROW"}]
    set sd [expr {$l > 0.2 ? 0.395 : 0.22}]
    if {$up} {
        set above [dict get {PAIR A PROW PD} $row]
        set below [dict get {PAIR G PROW M} $row]
        set centre [expr {-$w / 2.0}]
        if {$model eq "pfet"} {
            set oy [expr {$centre - 0.18}]
            set pad [expr {-$w - 0.32}]
        } else {
            set oy [expr {$centre - 0.155}]
            set pad [expr {-$w - 0.275}]
        }
        set params "w $w l $l nf 1 guard 0 topc 0 botc 1"
        pin $above $left [expr {$x - $sd}] metal1 $row -0.3 $reachleft
        pin $above $right [expr {$x + $sd}] metal1 $row -0.3 $reachright
        pin $below $gate $x metal1 $row $pad
    } else {
        set above [dict get {SW B TAIL T NROW M} $row]
        set below [dict get {SW A TAIL B NROW T} $row]
        set oy [expr {$w / 2.0 + 0.155}]
        set pad [expr {$w + 0.275}]
        set params "w $w l $l nf 1 guard 0 topc 1 botc 0"
        pin $below $left [expr {$x - $sd}] metal1 $row 0.3 $reachleft
        pin $below $right [expr {$x + $sd}] metal1 $row 0.3 $reachright
        pin $above $gate $x metal1 $row $pad
    }
    lappend devs [list $name sky130_fd_pr__${model}_01v8 $params $x $row $oy]
}

# DECODE COLUMNS
# A column is a pfet over an nfet with one gate net. Outputs meet on a metal3 vertical
# just right of the column, which also lands on the next stage's gate track.
set column 1.2
proc inverter {prefix x in out {slow 0} {columns 1}} {
    global column
    if {$slow} {
        mos MP${prefix} pfet 1.2 0.5 PROW $x VDD $in $out
        mos MN${prefix} nfet 0.42 0.5 NROW $x VSS $in $out
    } else {
        for {set i 0} {$i < $columns} {incr i} {
            set xi [expr {$x + $column * $i}]
            set part [expr {$i ? "_$i" : ""}]
            mos MP${prefix}$part pfet 1 0.15 PROW $xi VDD $in $out
            mos MN${prefix}$part nfet 0.5 0.15 NROW $xi VSS $in $out
        }
    }
    vertical $out [expr {$x + 0.7}] {T M PD}
}
proc nor {prefix x a b out} {
    global column
    set xb [expr {$x + $column}]
    mos MP${prefix}A pfet 1 0.15 PROW $x VDD $a ${prefix}_x
    mos MP${prefix}B pfet 1 0.15 PROW $xb ${prefix}_x $b $out
    mos MN${prefix}A nfet 0.5 0.15 NROW $x VSS $a $out
    mos MN${prefix}B nfet 0.5 0.15 NROW $xb $out $b VSS
}

# Substrate and well ties: one stub a slice from each tap strip to its rail.
proc tap {x} {
    pin A VSS $x metal1 PAIR 0.65
    pin A VSS $x metal1 SW -0.65
    pin T VSS $x metal1 NROW -0.65
    pin PD VDD $x metal1 PROW 0.65
}

# DELAY CAPACITORS
# Top plate (the slow node) and bottom plate (VSS) drop into the PD channel on metal3.
set caps {}
proc mim {name side x net} {
    global caps
    lappend caps [list $name $side CAPS $x]
    pin PD $net $x metal3 CAPS 0.5
    pin PD VSS [expr {$x + 0.73 + $side / 2.0 + 0.4}] metal3 CAPS 2.2
}

# SIGN SLICE
# The two sign chains fill the left region, ahead of the eight weight slices. Each late
# sign line runs the whole array, so its driver takes two columns. The last Q driver sits
# right of the VDD vertical, because the region left of it holds ten columns.
set xl 0.9
inverter SI $xl sign_i sign_i_b
inverter SID1 [expr {$xl + 1.2}] sign_i_b sign_i_slow 1
inverter SID2 [expr {$xl + 2.4}] sign_i_slow sign_i_late_b 0 2
inverter SID3 [expr {$xl + 4.8}] sign_i_late_b sign_i_late 0 2
inverter SQ [expr {$xl + 7.2}] sign_q sign_q_b
inverter SQD1 [expr {$xl + 8.4}] sign_q_b sign_q_slow 1
inverter SQD2 [expr {$xl + 9.6}] sign_q_slow sign_q_late_b 0 2
inverter SQD3 15.4 sign_q_late_b sign_q_late 0 2
tap 0.25
mim CDSI 5.685 5.2 sign_i_slow
mim CDSQ 5.685 14.5 sign_q_slow

# WEIGHT SLICES
# Slice k holds the decode of weight k, its four switches and eight input-pair devices.
# Branches run ip, qp, in, qn, so that I and Q alternate along the rows.
set x0 20.0
set slice 16.0
set delay {2 2.585 3.065 3.475 3.84 4.175 4.49 4.78}
for {set k 0} {$k < 8} {incr k} {
    set xs [expr {$x0 + $slice * $k}]
    set c [expr {$xs + 1.0}]
    inverter W$k $c weight$k weight${k}_b
    inverter W${k}D1 [expr {$c + 1.2}] weight${k}_b weight${k}_slow 1
    inverter W${k}D2 [expr {$c + 2.4}] weight${k}_slow weight${k}_late_b
    inverter W${k}D3 [expr {$c + 3.6}] weight${k}_late_b weight${k}_late
    set n 4
    foreach {branch late sign} {ip late_b sign_i_late qp late sign_q_late in late_b sign_i_late_b qn late sign_q_late_b} {
        set xn [expr {$c + 1.2 * $n}]
        set up [string toupper $branch]
        nor $up$k $xn weight${k}_$late $sign sel_$branch$k
        vertical sel_$branch$k [expr {$xn + 1.9}] {B T PD}
        incr n 2
    }
    set b 0
    foreach {branch outa ga outb gb} {
        ip outn gate_ip outp gate_in
        qp outn gate_qp outp gate_qn
        in outp gate_ip outn gate_in
        qn outp gate_qp outn gate_qn
    } {
        set xb [expr {$xs + 2.0 + 4.0 * $b}]
        set up [string toupper $branch]
        set node s$branch$k
        # Drains of the pair are stretched to the outn track, so every output stub has the same length.
        mos MS$up$k nfet 4 0.15 SW $xb $node sel_$branch$k t$k
        mos M${up}A$k nfet 4 0.15 PAIR [expr {$xb - 1.0}] $outa $ga $node {left outn}
        mos M${up}B$k nfet 4 0.15 PAIR [expr {$xb + 1.0}] $node $gb $outb {right outn}
        incr b
    }
    vertical t$k [expr {$xs + 8.9}] {A B}
    vertical VSS [expr {$xs - 0.35}] [expr {$k == 0 ? {PD T B A G} : {PD T B A}}]
    tap [expr {$xs + 0.25}]
    mim CDW$k [lindex $delay $k] [expr {$xs + 6.5}] weight${k}_slow
}

# TAIL ROW
# 48 tail units, the bias diode and the vbias mirror in one row of identical W5 L0.5 devices
# at a 1.4 um pitch. The order is mirror-symmetric about the centre, weights round-robin in
# each half, with two dummies at each end. Every drain stub runs to the t0 track.
set round {0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7 0 1 2 5 6 7}
set tails [concat d d $round 0 3 dio vb 4 7 [lreverse $round] d d]
set count [dict create]
set i 0
foreach unit $tails {
    set x [expr {84.0 + ($i - 26.5) * 1.4}]
    dict incr count $unit
    set m [dict get $count $unit]
    switch $unit {
        d   {mos MDUM$m nfet 5 0.5 TAIL $x VSS VSS VSS {left t0}}
        dio {mos MDIO nfet 5 0.5 TAIL $x ibias ibias VSS {left t0}}
        vb  {mos MVB nfet 5 0.5 TAIL $x vbias ibias VSS {left t0}}
        default {mos MT${unit}_$m nfet 5 0.5 TAIL $x t$unit ibias VSS {left t0}}
    }
    incr i
}
vertical ibias 85.0 {T B}
foreach x {45.5 122.5 20.25 36.25 132.25 147.5} {
    pin B VSS $x metal1 TAIL -0.65
}

# GLOBAL VERTICALS
vertical VDD 13.8 {PD G0}
vertical vbias 14.6 {B G G0}
vertical outp 83.0 {A G}
vertical outn 84.4 {A G}

# PASSIVES
# The bias resistors sit under the sign slice, the capacitors and loads under the array.
proc res {name device l x top bottom} {
    global devs
    set pads [dict create res_xhigh_po_0p35 3.0 res_high_po_0p35 4.0 res_high_po_2p85 2.07]
    set p [dict get $pads $device]
    lappend devs [list $name sky130_fd_pr__$device "l $l guard 0" $x PAS 8.6]
    pin G $top $x metal1 PAS [expr {8.6 + $p}]
    pin G0 $bottom $x metal1 PAS [expr {8.6 - $p}]
}
res RBIP res_xhigh_po_0p35 4 1.0 gate_ip vbias
res RBIN res_xhigh_po_0p35 4 2.8 gate_in vbias
res RBQP res_xhigh_po_0p35 4 4.6 gate_qp vbias
res RBQN res_xhigh_po_0p35 4 6.4 gate_qn vbias
res RVB res_high_po_0p35 6 8.6 vbias VDD

# Coupling and load capacitors: the top plate rises on metal4 to a via3 above the plate,
# the bottom plate on a metal3 strap at its right edge. The loads and their capacitors sit
# in the middle, under the output verticals, to keep the output tracks short.
set ports {}
proc cap {name side x top bottom} {
    global caps ports
    lappend caps [list $name $side PAS $x]
    set xc [expr {$x + $side / 2.0 + 0.93}]
    set plate [expr {0.3 + $side + 0.4}]
    pin G $top [expr {$xc - 0.73}] metal3 PAS [expr {$plate + 1.6}]
    if {$bottom in {ip in qp qn}} {
        lappend ports [list $bottom metal3 [expr {$xc + $side / 2.0 + 0.4}] [expr {$plate - 0.1}]]
    } else {
        pin G $bottom [expr {$xc + $side / 2.0 + 0.4}] metal3 PAS [expr {$plate - 0.1}]
    }
    return [expr {$x + $side + 1.86 + 1.5}]
}
set x 21.0
set x [cap CVB 10 $x vbias VSS]
set x [cap CCIP 15 $x gate_ip ip]
set x [cap CCIN 15 $x gate_in in]
res RLP res_high_po_2p85 2.14 [expr {$x + 1.4}] outp VDD
set x [expr {$x + 4.2}]
set x [cap CLP 5.65 $x outp VSS]
set x [cap CLN 5.4 $x outn VSS]
res RLN res_high_po_2p85 2.14 [expr {$x + 1.4}] outn VDD
set x [expr {$x + 4.3}]
set x [cap CCQP 15 $x gate_qp qp]
set x [cap CCQN 15 $x gate_qn qn]

# TRACKS
# Each net gets one metal2 segment a channel, from its leftmost to its rightmost pin or
# vertical. Listed nets take their own row; the rest are packed left to right into pool rows.
set span [dict create]
proc addspan {channel net x} {
    global span
    set key [list $channel $net]
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
foreach p $pins {
    lassign $p channel net x
    addspan $channel $net $x
}
foreach v $verticals {
    lassign $v net x channels
    foreach channel $channels {addspan $channel $net $x}
}
set rowof [dict create]
set rows [dict create]
set shields [dict create]
foreach channel [dict keys $order] {
    set list {}
    foreach spec [dict get $order $channel] {
        if {$spec eq "shield"} {
            dict lappend shields $channel [llength $list]
            lappend list shield
            continue
        }
        if {$spec ne "pool"} {
            dict set rowof [list $channel $spec] [llength $list]
            lappend list $spec
            continue
        }
        set pool {}
        dict for {key s} $span {
            lassign $key ch net
            if {$ch eq $channel && $net ni [dict get $order $channel]} {lappend pool [list $net {*}$s]}
        }
        set ends {}
        foreach p [lsort -real -index 1 $pool] {
            lassign $p net a b
            set r 0
            while {$r < [llength $ends] && [lindex $ends $r] + 0.22 + 0.3 + 0.22 > $a} {incr r}
            if {$r == [llength $ends]} {lappend ends $b} else {lset ends $r $b}
            dict set rowof [list $channel $net] [expr {[llength $list] + $r}]
        }
        for {set r 0} {$r < [llength $ends]} {incr r} {lappend list pool}
    }
    dict set rows $channel [llength $list]
}

# Y PLACEMENT
set y 0.0
set ref [dict create]
foreach item $stack {
    if {[dict exists $rows $item]} {
        dict set ref $item $y
        set y [expr {$y + 2 * $edge + $pitch * ([dict get $rows $item] - 1)}]
    } else {
        lassign [dict get $extent $item] lo hi
        dict set ref $item [expr {$y - $lo}]
        set y [expr {$y - $lo + $hi}]
    }
}
set height $y
set width 148.0
proc track {channel net} {
    global ref rowof edge pitch
    expr {[dict get $ref $channel] + $edge + $pitch * [dict get $rowof [list $channel $net]]}
}

# DRAW DEVICES
foreach d $devs {
    lassign $d name device params x row oy
    place $name $device $params $x [expr {[dict get $ref $row] + $oy}]
}
foreach c $caps {
    lassign $c name side row x
    set base [dict get $ref $row]
    if {$row eq "CAPS"} {
        set xc [expr {$x + 0.73}]
        set yc [expr {$base + 2.1 + $side / 2.0 + 0.2}]
        set yv [expr {$base + 0.5}]
        paintrect metal4 [expr {$x - 0.3}] [expr {$yv - 0.3}] [expr {$x + 0.3}] [expr {$yc - $side / 2.0 + 0.6}]
    } else {
        set xc [expr {$x + $side / 2.0 + 0.93}]
        set yc [expr {$base + 0.3 + $side / 2.0 + 0.2}]
        set yv [expr {$yc + $side / 2.0 + 1.8}]
        set xt [expr {$xc - 0.73}]
        paintrect metal4 [expr {$xt - 0.3}] [expr {$yc + $side / 2.0 - 0.6}] [expr {$xt + 0.3}] [expr {$yv + 0.3}]
        set x $xt
    }
    via3 $x $yv
    paintrect metal3 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
    place $name sky130_fd_pr__cap_mim_m3_1 "w $side l $side" $xc $yc
}

# TAP STRIPS
# A continuous tap under every row, 0.4 um from the diffusions, contacted each micron.
proc strip {row dir well} {
    global ref width
    set y0 [expr {[dict get $ref $row] + ($dir > 0 ? 0.4 : -0.9)}]
    set y1 [expr {$y0 + 0.5}]
    if {$well eq "n"} {set diff nsubdiff; set cont nsubdiffcont} else {set diff psubdiff; set cont psubdiffcont}
    paintrect $diff 0.1 $y0 [expr {$width - 0.1}] $y1
    paintrect locali 0.1 $y0 [expr {$width - 0.1}] $y1
    for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 1.0}]} {
        paintrect $cont [expr {$x - 0.085}] [expr {$y0 + 0.165}] [expr {$x + 0.085}] [expr {$y0 + 0.335}]
    }
}
strip PAIR 1 p
strip SW -1 p
strip TAIL -1 p
strip NROW -1 p
strip PROW 1 n
# One well under all pfets, reaching past the gate contacts and the tie strip.
set yp [dict get $ref PROW]
paintrect nwell -0.3 [expr {$yp - 1.735}] [expr {$width + 0.3}] [expr {$yp + 1.1}]

# DRAW STUBS
foreach p $pins {
    lassign $p channel net x layer row yoff reach
    set y0 [expr {[dict get $ref $row] + $yoff}]
    set yt [track $channel $net]
    if {$reach ne ""} {
        set yr [track $channel $reach]
        set yend [expr {$yt > $y0 ? max($yt, $yr) : min($yt, $yr)}]
    } else {
        set yend $yt
    }
    if {$layer eq "metal1"} {
        set w 0.13
        set e 0.16
    } else {
        set w 0.2
        set e 0.2
    }
    if {$yend > $y0} {
        wire $layer $net [expr {$x - $w}] $y0 [expr {$x + $w}] [expr {$yend + $e}]
    } else {
        wire $layer $net [expr {$x - $w}] [expr {$yend - $e}] [expr {$x + $w}] $y0
    }
    if {$layer eq "metal1"} {via via1 $x $yt $net} else {via via2 $x $yt $net}
    # A tap stub ends on the tie strip through an mcon, which metal1 covers by 0.06 um.
    if {$net in {VSS VDD} && abs($yoff) == 0.65} {
        paintrect viali [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.085}]
        paintrect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.145}] [expr {$x + 0.13}] [expr {$y0 + 0.145}]
    }
}

# DRAW VERTICALS
foreach v $verticals {
    lassign $v net x channels
    set ys {}
    foreach channel $channels {
        set yt [track $channel $net]
        lappend ys $yt
        via via2 $x $yt $net
        if {$net eq "VSS" && [dict exists $shields $channel]} {
            foreach r [dict get $shields $channel] {
                set ys2 [expr {[dict get $ref $channel] + $edge + $pitch * $r}]
                lappend ys $ys2
                via via2 $x $ys2 VSS
            }
        }
    }
    wire metal3 $net [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# DRAW TRACKS
dict for {key s} $span {
    lassign $key channel net
    lassign $s a b
    set yt [track $channel $net]
    wire metal2 $net [expr {$a - 0.22}] [expr {$yt - 0.16}] [expr {$b + 0.22}] [expr {$yt + 0.16}]
}

dict for {channel list} $shields {
    set a 1e9
    set b -1e9
    dict for {key sp} $span {
        if {[lindex $key 0] eq $channel} {
            set a [expr {min($a, [lindex $sp 0])}]
            set b [expr {max($b, [lindex $sp 1])}]
        }
    }
    foreach r $list {
        set yt [expr {[dict get $ref $channel] + $edge + $pitch * $r}]
        wire metal2 VSS [expr {$a - 0.22}] [expr {$yt - 0.16}] [expr {$b + 0.22}] [expr {$yt + 0.16}]
    }
}

checkwires

# PORTS
# Inputs are labelled on their gate tracks, the capacitor inputs on their bottom-plate straps.
proc portlabel {name layer x0 y0 x1 y1} {
    box [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make
}
foreach p $ports {
    lassign $p name layer x yoff
    set y [expr {[dict get $ref PAS] + $yoff}]
    paintrect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {[dict get $ref PAS] + 17.8}]
    portlabel $name metal3 [expr {$x - 0.2}] [expr {$y + 0.5}] [expr {$x + 0.2}] [expr {$y + 0.9}]
}
foreach {name channel} {
    sign_i M sign_q M weight7 M weight6 M weight5 M weight4 M weight3 M weight2 M weight1 M weight0 M
    outp G outn G ibias T VDD PD VSS PD
} {
    lassign [dict get $span [list $channel $name]] a
    set yt [track $channel $name]
    portlabel $name metal2 [expr {$a - 0.1}] [expr {$yt - 0.1}] [expr {$a + 0.1}] [expr {$yt + 0.1}]
}

# WRITE
select top cell
puts "pi: [format %.2f $width] x [format %.2f $height] um"
writeall force
gds write pi
quit -noprompt
