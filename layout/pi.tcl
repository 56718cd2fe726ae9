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

proc paintrect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}
proc via1 {x y} {paintrect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc via2 {x y} {paintrect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
proc via3 {x y} {paintrect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

# Two vias of one net closer than the cut spacing become one: the second stub is bridged
# to the first on metal1.
set vias [dict create]
proc via {kind x y net} {
    global vias
    set key [list $kind [format %.3f $y]]
    set min [expr {$kind eq "via1" ? 0.41 : 0.48}]
    set bridged 0
    if {[dict exists $vias $key]} {
        foreach v [dict get $vias $key] {
            lassign $v vx vn
            set d [expr {abs($vx - $x)}]
            if {$d < 1e-6} return
            if {$d < $min && $vn eq $net} {
                paintrect metal1 [expr {min($x, $vx) - 0.13}] [expr {$y - 0.16}] [expr {max($x, $vx) + 0.13}] [expr {$y + 0.16}]
                set bridged 1
            }
        }
    }
    dict lappend vias $key [list $x $net]
    if {!$bridged} {$kind $x $y}
}

# GENERATED DEVICES
# One generator call per size; later copies of that size are placed from its cell.
set cells [dict create]
proc place {name device params ox oy {turn 0}} {
    global cells
    set key "$device $params"
    box values 0 0 0 0
    if {[dict exists $cells $key]} {
        getcell [dict get $cells $key]
        identify $name
    } else {
        magic::gencell sky130::$device $name {*}$params
        dict set cells $key [instance list celldef $name]
    }
    select cell $name
    if {$turn} {clockwise 90}
    lassign [box values] x0 y0 x1 y1
    move to [expr {[u $ox] - ($x1 - $x0) / 2}] [expr {[u $oy] - ($y1 - $y0) / 2}]
    select clear
}

# FLOORPLAN
# Two halves face the spine (channel G). Each half is listed from the spine outward, and the
# bottom half is the top half mirrored, so every offset below is taken away from the spine.
# A row has its reference line (the diffusion edge on the side where sources and drains
# leave) and its extent on either side of it.
set local {PAIR A SW B TAIL T NROW M PROW PD CAPS}
set extent [dict create \
    PAIR {-4.39 0.9} SW {-0.9 4.39} TAIL {-0.9 5.39} \
    NROW {-0.9 0.89} PROW {-1.635 1.1} CAPS {0 8.5}]
set weights [dict create b {0 3 4 7} t {1 2 5 6}]
set slice 16.0
# The top half sits 0.8 um right of the bottom half, so that gate stubs and drain drops that
# enter the spine from opposite sides never meet.
set starts [dict create b 11.5 t 12.3]
set xr [expr {[dict get $starts t] + 4 * $slice}]

# TRACK TABLE
# Rows of each channel from the spine side out. A row carries every net that matches one of
# its patterns. Local nets of different slices share a row, because their spans never meet.
set spine {VDD vbias VSS gate_ip VSS gate_in VSS outp VSS outn VSS gate_qp VSS gate_qn VSS vbias VDD}
set table [dict create G $spine]
foreach h {b t} {
    lassign [dict get $weights $h] w0 w1 w2 w3
    dict set table A_$h {VSS {s[iq][pn]?} {t?}}
    dict set table B_$h [list sel_ip? sel_qp? sel_in? sel_qn? t$w0 t$w1 t$w2 t$w3 vbias ibias VSS]
    dict set table T_$h {ibias VSS {weight?_* sel_* sign_?_*}}
    dict set table M_$h {
        sign_i_late sign_i_late_b sign_q_late sign_q_late_b
        {weight? weight?_b weight?_slow sign_? sign_?_b sign_?_slow} weight?_late_b weight?_late
    }
    dict set table PD_$h {
        {weight?_b weight?_late_b weight?_late sel_* sign_?_b sign_?_late_b sign_?_late}
        *_x {weight?_slow sign_?_slow} VDD VSS
    }
}
proc rowsof {channel net} {
    set found {}
    set i 0
    foreach patterns [dict get $::table $channel] {
        foreach p $patterns {
            if {[string match $p $net]} {lappend found $i; break}
        }
        incr i
    }
    if {![llength $found]} {error "no track for $net in $channel"}
    return $found
}

# Y PLACEMENT
set stack {}
foreach item [lreverse $local] {lappend stack ${item}_b}
lappend stack G
foreach item $local {lappend stack ${item}_t}
set ref [dict create]
set dirs [dict create]
set y 0.0
foreach name $stack {
    lassign [split $name _] base half
    set dir [expr {$half eq "b" ? -1 : 1}]
    dict set dirs $name $dir
    if {[dict exists $extent $base]} {
        lassign [dict get $extent $base] lo hi
        if {$dir < 0} {lassign [list [expr {-$hi}] [expr {-$lo}]] lo hi}
        dict set ref $name [expr {$y - $lo}]
        set y [expr {$y - $lo + $hi}]
    } else {
        set size [expr {2 * $edge + $pitch * ([llength [dict get $table $name]] - 1)}]
        dict set ref $name [expr {$dir > 0 ? $y : $y + $size}]
        set y [expr {$y + $size}]
    }
}
set height $y
set spine0 [dict get $ref G]
set spine1 [expr {$spine0 + 2 * $edge + $pitch * ([llength $spine] - 1)}]

proc yof {item offset} {
    expr {[dict get $::ref $item] + [dict get $::dirs $item] * $offset}
}
proc trackrow {channel row} {
    expr {[dict get $::ref $channel] + [dict get $::dirs $channel] * ($::edge + $::pitch * $row)}
}
# The row of a net nearest to y, for the nets that the spine carries twice.
proc track {channel net {y ""}} {
    set best ""
    foreach row [rowsof $channel $net] {
        set yt [trackrow $channel $row]
        if {$best eq "" || ($y ne "" && abs($yt - $y) < abs($best - $y))} {set best $yt}
    }
    return $best
}
proc neighbour {row side} {
    global local
    lassign [split $row _] base half
    set i [expr {[lsearch $local $base] + $side}]
    expr {$i < 0 ? "G" : "[lindex $local $i]_$half"}
}

# pins: channel net x layer row offset reach
set pins {}
set verticals {}
set devs {}
proc pin {channel net x layer row offset {reach ""}} {
    global pins
    lappend pins [list $channel $net $x $layer $row $offset $reach]
}
proc vertical {net x channels} {
    global verticals
    lappend verticals [list $net $x $channels]
}
proc c {base} {return ${base}_$::half}

# MOSFET
# Pairs and pfets leave sources and drains away from the spine and the gate toward it, and
# the other rows the reverse. The gate contact is drawn on the side that faces the gate
# channel. Pair drains take no stub, because they drop straight into the spine.
proc mos {name model w l row x left gate right {reach {}}} {
    global devs
    lassign $reach side far
    set reachleft [expr {$side eq "left" ? $far : ""}]
    set reachright [expr {$side eq "right" ? $far : ""}]
    set outward [expr {[lindex [split $row _] 0] in {PAIR PROW} ? 1 : -1}]
    set sdchannel [neighbour $row $outward]
    set gatechannel [neighbour $row [expr {-$outward}]]
    set sd [expr {$l > 0.2 ? 0.395 : 0.22}]
    set off [expr {$model eq "pfet" ? 0.18 : 0.155}]
    set pad [expr {$model eq "pfet" ? 0.32 : 0.275}]
    set oy [expr {-$outward * ($w / 2.0 + $off)}]
    set top [expr {-$outward * [dict get $::dirs $row] > 0}]
    set params "w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]"
    foreach net [list $left $right] x1 [list [expr {$x - $sd}] [expr {$x + $sd}]] far [list $reachleft $reachright] {
        if {[string match PAIR_* $row] && $net in {outp outn}} {
            drop $net $x1 $row
        } else {
            pin $sdchannel $net $x1 metal1 $row [expr {-0.3 * $outward}] $far
        }
    }
    pin $gatechannel $gate $x metal1 $row [expr {-$outward * ($w + $pad)}]
    lappend devs [list $name sky130_fd_pr__${model}_01v8 $params $x $row $oy]
}

# Pair drains drop to the spine on metal3 from a via stack on the drain's own strip.
proc drop {net x row} {
    set lower [yof $row -3.6]
    set upper [yof $row -3.0]
    paintrect metal1 [expr {$x - 0.13}] [expr {$lower - 0.2}] [expr {$x + 0.13}] [expr {$lower + 0.2}]
    via1 $x $lower
    paintrect metal2 [expr {$x - 0.19}] [expr {min($lower, $upper) - 0.2}] [expr {$x + 0.19}] [expr {max($lower, $upper) + 0.2}]
    via2 $x $upper
    paintrect metal3 [expr {$x - 0.2}] [expr {$upper - 0.2}] [expr {$x + 0.2}] [expr {$upper + 0.2}]
    pin G $net $x metal3 $row -3.0
}

# DECODE COLUMNS
# A column is a pfet over an nfet with one gate net. Outputs meet on a metal3 vertical
# just right of the column, which also lands on the next stage's gate track.
set column 1.2
proc inverter {prefix x in out {slow 0} {columns 1}} {
    global column
    if {$slow} {
        mos MP${prefix} pfet 1.2 0.5 [c PROW] $x VDD $in $out
        mos MN${prefix} nfet 0.42 0.5 [c NROW] $x VSS $in $out
    } else {
        for {set i 0} {$i < $columns} {incr i} {
            set xi [expr {$x + $column * $i}]
            set part [expr {$i ? "_$i" : ""}]
            mos MP${prefix}$part pfet 1 0.15 [c PROW] $xi VDD $in $out
            mos MN${prefix}$part nfet 0.5 0.15 [c NROW] $xi VSS $in $out
        }
    }
    vertical $out [expr {$x + 0.7}] [list [c T] [c M] [c PD]]
}
proc nor {prefix x a b out} {
    global column
    set xb [expr {$x + $column}]
    mos MP${prefix}A pfet 1 0.15 [c PROW] $x VDD $a ${prefix}_x
    mos MP${prefix}B pfet 1 0.15 [c PROW] $xb ${prefix}_x $b $out
    mos MN${prefix}A nfet 0.5 0.15 [c NROW] $x VSS $a $out
    mos MN${prefix}B nfet 0.5 0.15 [c NROW] $xb $out $b VSS
}

# TIES
proc tap {x} {
    pin [c A] VSS $x metal1 [c PAIR] 0.65
    pin [c A] VSS $x metal1 [c SW] -0.65
    pin [c T] VSS $x metal1 [c NROW] -0.65
    pin [c PD] VDD $x metal1 [c PROW] 0.65
}

# DELAY CAPACITORS
set caps {}
proc mim {name side x net} {
    global caps
    lappend caps [list $name $side [c CAPS] $x]
    pin [c PD] $net $x metal3 [c CAPS] 0.5
    pin [c PD] VSS [expr {$x + 0.73 + $side / 2.0 + 0.4}] metal3 [c CAPS] 2.2
}

# HALVES
# The sign I chain drives from the bottom half and the sign Q chain from the top half. Their
# late lines cross the spine on metal3 left of the first slice.
set delay {2 2.585 3.065 3.475 3.84 4.175 4.49 4.78}
set xl 0.9
set count [dict create]
foreach half {b t} {
    set x0 [dict get $starts $half]
    set s [expr {$half eq "b" ? "i" : "q"}]
    set S [string toupper $s]
    inverter S$S $xl sign_$s sign_${s}_b
    inverter S${S}D1 [expr {$xl + 1.2}] sign_${s}_b sign_${s}_slow 1
    inverter S${S}D2 [expr {$xl + 2.4}] sign_${s}_slow sign_${s}_late_b 0 2
    inverter S${S}D3 [expr {$xl + 4.8}] sign_${s}_late_b sign_${s}_late 0 2
    tap 0.25
    mim CDS$S 5.685 5.2 sign_${s}_slow

    # WEIGHT SLICES
    # Slice i holds the decode of one weight, its four switches and eight input-pair devices.
    # Branches run ip, qp, in, qn, and alternate slices are mirrored, so that outp and outn
    # see the same neighbours.
    for {set i 0} {$i < 4} {incr i} {
        set k [lindex [dict get $weights $half] $i]
        set xs [expr {$x0 + $slice * $i}]
        set mirror [expr {($i + ($half eq "t")) % 2}]
        set col [expr {$xs + 1.0}]
        inverter W$k $col weight$k weight${k}_b
        inverter W${k}D1 [expr {$col + 1.2}] weight${k}_b weight${k}_slow 1
        inverter W${k}D2 [expr {$col + 2.4}] weight${k}_slow weight${k}_late_b
        inverter W${k}D3 [expr {$col + 3.6}] weight${k}_late_b weight${k}_late
        set n 4
        foreach {branch late sign} {ip late_b sign_i_late qp late sign_q_late in late_b sign_i_late_b qn late sign_q_late_b} {
            set xn [expr {$col + 1.2 * $n}]
            nor [string toupper $branch]$k $xn weight${k}_$late $sign sel_$branch$k
            vertical sel_$branch$k [expr {$xn + 1.9}] [list [c B] [c T] [c PD]]
            incr n 2
        }

        set b 0
        foreach {branch outa ga outb gb} {
            ip outn gate_ip outp gate_in
            qp outn gate_qp outp gate_qn
            in outp gate_ip outn gate_in
            qn outp gate_qp outn gate_qn
        } {
            set up [string toupper $branch]
            set node s$branch$k
            set parts [list \
                [list MS$up$k SW 2.0 $node sel_$branch$k t$k] \
                [list M${up}A$k PAIR 1.0 $outa $ga $node] \
                [list M${up}B$k PAIR 3.0 $node $gb $outb]]
            foreach part $parts {
                lassign $part name row dx left gate right
                set x [expr {$xs + 4.0 * $b + $dx}]
                if {$mirror} {
                    set x [expr {2 * $xs + $slice - $x}]
                    lassign [list $right $left] left right
                }
                mos $name nfet 4 0.15 [c $row] $x $left $gate $right
            }
            incr b
        }
        vertical t$k [expr {$xs + 8.9}] [list [c A] [c B]]
        tap [expr {$xs + 0.25}]
        mim CDW$k [lindex $delay $k] [expr {$xs + 6.5}] weight${k}_slow
    }

    # TAIL ROW
    # Each half holds the 24 tail units of its own four weights (one W5 L0.5 device at a 1.4 um
    # pitch), mirror-symmetric about the centre of the slices, with two dummies at each end.
    # The bias diode sits in the middle of the bottom row and the vbias mirror in the top row.
    # Every drain stub runs to the first tail track.
    lassign [dict get $weights $half] w0 w1 w2 w3
    if {$half eq "b"} {
        set round [list $w0 $w1 $w2 $w3 $w0 $w1 $w2 $w3 $w0 $w3]
        set centre [list $w0 $w1 dio $w2 $w3]
    } else {
        set round [list $w0 $w1 $w2 $w3 $w0 $w1 $w2 $w3 $w0 $w1 $w2 $w3]
        set centre vb
    }
    set tails [concat d d $round $centre [lreverse $round] d d]
    set middle [expr {$x0 + 2 * $slice}]
    set first [expr {([llength $tails] - 1) / 2.0}]
    set j 0
    foreach unit $tails {
        set x [expr {$middle + ($j - $first) * 1.4}]
        dict incr count $unit
        set m [dict get $count $unit]
        set reach [list left t$w0]
        switch $unit {
            d   {mos MDUM$m nfet 5 0.5 [c TAIL] $x VSS VSS VSS $reach}
            dio {mos MDIO nfet 5 0.5 [c TAIL] $x ibias ibias VSS $reach}
            vb  {mos MVB nfet 5 0.5 [c TAIL] $x vbias ibias VSS $reach}
            default {mos MT${unit}_$m nfet 5 0.5 [c TAIL] $x t$unit ibias VSS $reach}
        }
        incr j
    }
    set reachout [expr {($first + 1) * 1.4}]
    foreach x [list 1.0 [expr {$middle - $reachout}] [expr {$middle + $reachout}] [expr {$x0 + 4 * $slice - 0.6}]] {
        pin [c B] VSS $x metal1 [c TAIL] -0.65
    }

    # SLICE BOUNDARY RAILS
    for {set i 0} {$i <= 4} {incr i} {
        vertical VSS [expr {$x0 + $slice * $i}] [list [c PD] [c T] [c B] [c A]]
    }
}

# GLOBAL VERTICALS
# The shields are tied at both ends of the spine only, because drops and gate stubs fill it
# between.
vertical VSS 10.7 {A_b G A_t}
vertical VSS [expr {$xr + 0.8}] {A_b G A_t}
set crossing 7.5
foreach net {sign_i_late sign_i_late_b sign_q_late sign_q_late_b} {
    vertical $net $crossing {M_b M_t}
    set crossing [expr {$crossing + 0.8}]
}
vertical ibias [expr {$xr + 1.6}] {T_b B_b T_t}
vertical vbias [expr {$xr + 2.4}] {B_t G}
vertical VDD [expr {$xr + 3.2}] {PD_b G PD_t}
set width [expr {$xr + 3.8}]

# PASSIVES
# Beside the array, on both sides of the spine: the resistors lie along it, turned, with both
# ends dropping into its tracks, and the capacitors stand beyond them. The loads come first,
# then the coupling capacitors two deep, then the vbias filter.
set xp [expr {$xr + 5.0}]
proc spineedge {dir} {expr {$dir > 0 ? $::spine1 : $::spine0}}
proc res {name device l x dir a b} {
    set pads [dict create res_xhigh_po_0p35 3.0 res_high_po_0p35 4.0 res_high_po_2p85 2.07]
    set p [dict get $pads $device]
    set y [expr {[spineedge $dir] + $dir * 1.9}]
    place $name sky130_fd_pr__$device "l $l guard 0" $x $y 1
    pin G $a [expr {$x - $p}] metal1 "" $y
    pin G $b [expr {$x + $p}] metal1 "" $y
}

# A capacitor's top plate comes down on metal4 from its near left corner to a via3 between it
# and the resistors, and on metal3 into the spine. A capacitor of the second tier is set 2 um
# further left than the one in front of it, so that its metal4 passes outside that one. A VSS
# bottom plate drops on metal3 from its right edge; an input plate carries its port label there.
set ports {}
proc cap {name side x dir gap top bottom} {
    global ports
    set via [expr {[spineedge $dir] + $dir * 4.3}]
    set near [expr {$via + $dir * $gap}]
    set xc [expr {$x + $side / 2.0 + 0.93}]
    set yc [expr {$near + $dir * ($side / 2.0 + 0.2)}]
    set xt [expr {$x + 0.8}]
    place $name sky130_fd_pr__cap_mim_m3_1 "w $side l $side" $xc $yc
    paintrect metal4 [expr {$xt - 0.3}] [expr {$via - $dir * 0.3}] [expr {$xt + 0.3}] [expr {$near + $dir * 0.8}]
    via3 $xt $via
    paintrect metal3 [expr {$xt - 0.2}] [expr {$via - 0.2}] [expr {$xt + 0.2}] [expr {$via + 0.2}]
    pin G $top $xt metal3 "" $via
    set xb [expr {$xc + $side / 2.0 + 0.4}]
    if {$bottom eq "VSS"} {
        pin G VSS $xb metal3 "" [expr {$near + $dir * 0.1}]
    } else {
        lappend ports [list $bottom $xb [expr {$near + $dir * 0.8}]]
    }
}

# The lower side sits right of the upper one, so that stubs that cross the spine from
# opposite sides never share an x.
res RLP res_high_po_2p85 2.14 [expr {$xp + 3.4}] 1 outp VDD
res RLN res_high_po_2p85 2.14 [expr {$xp + 4.4}] -1 outn VDD
cap CLP 5.45 $xp 1 1.6 outp VSS
cap CLN 5.45 [expr {$xp + 1.0}] -1 1.6 outn VSS

set xcaps [expr {$xp + 11.6}]
res RBIP res_xhigh_po_0p35 4 [expr {$xcaps + 4.3}] 1 gate_ip vbias
res RBQP res_xhigh_po_0p35 4 [expr {$xcaps + 13.5}] 1 gate_qp vbias
res RBIN res_xhigh_po_0p35 4 [expr {$xcaps + 5.3}] -1 gate_in vbias
res RBQN res_xhigh_po_0p35 4 [expr {$xcaps + 14.5}] -1 gate_qn vbias
cap CCIP 15 $xcaps 1 1.6 gate_ip ip
cap CCQP 15 [expr {$xcaps - 2.0}] 1 18.5 gate_qp qp
cap CCIN 15 [expr {$xcaps + 1.0}] -1 1.6 gate_in in
cap CCQN 15 [expr {$xcaps - 1.0}] -1 18.5 gate_qn qn

set xv [expr {$xcaps + 19.4}]
res RVB res_high_po_0p35 6 [expr {$xv + 5.3}] 1 vbias VDD
cap CVB 10 [expr {$xv + 1.0}] -1 1.6 vbias VSS

# TRACK SPANS
proc rowat {channel net y} {
    foreach row [rowsof $channel $net] {
        if {abs([trackrow $channel $row] - $y) < 1e-6} {return $row}
    }
}
set span [dict create]
proc addspan {channel net x y} {
    global span
    set key [list $channel [rowat $channel $net $y] $net]
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
proc pinstart {row offset} {
    expr {$row eq "" ? $offset : [yof $row $offset]}
}
foreach p $pins {
    lassign $p channel net x layer row offset
    set y0 [pinstart $row $offset]
    addspan $channel $net $x [track $channel $net $y0]
}
foreach v $verticals {
    lassign $v net x channels
    foreach channel $channels {
        foreach row [rowsof $channel $net] {addspan $channel $net $x [trackrow $channel $row]}
    }
}

# DRAW DEVICES
foreach d $devs {
    lassign $d name device params x row oy
    place $name $device $params $x [yof $row $oy]
}
foreach cap $caps {
    lassign $cap name side row x
    set xc [expr {$x + 0.73}]
    set yc [yof $row [expr {2.1 + $side / 2.0 + 0.2}]]
    set yv [yof $row 0.5]
    paintrect metal4 [expr {$x - 0.3}] [yof $row 0.2] [expr {$x + 0.3}] [yof $row [expr {2.3 + 0.6}]]
    via3 $x $yv
    paintrect metal3 [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
    place $name sky130_fd_pr__cap_mim_m3_1 "w $side l $side" $xc $yc
}

# TAP STRIPS
# A continuous tap beside every row, 0.4 um from the diffusions, contacted each micron.
proc strip {row side well} {
    global width
    set y0 [yof $row [expr {$side * 0.4}]]
    set y1 [yof $row [expr {$side * 0.9}]]
    if {$well eq "n"} {set diff nsubdiff; set cont nsubdiffcont} else {set diff psubdiff; set cont psubdiffcont}
    paintrect $diff 0.1 $y0 [expr {$width - 0.1}] $y1
    paintrect locali 0.1 $y0 [expr {$width - 0.1}] $y1
    set yc [expr {($y0 + $y1) / 2.0}]
    for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 1.0}]} {
        paintrect $cont [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    }
}
foreach half {b t} {
    strip PAIR_$half 1 p
    strip SW_$half -1 p
    strip TAIL_$half -1 p
    strip NROW_$half -1 p
    strip PROW_$half 1 n
    # One well under all pfets, reaching past the gate contacts and the tie strip.
    paintrect nwell -0.3 [yof PROW_$half -1.735] [expr {$width + 0.3}] [yof PROW_$half 1.1]
}

# DRAW STUBS
foreach p $pins {
    lassign $p channel net x layer row offset reach
    set y0 [pinstart $row $offset]
    set yt [track $channel $net $y0]
    if {$reach ne ""} {
        set yr [track $channel $reach $y0]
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
        paintrect $layer [expr {$x - $w}] $y0 [expr {$x + $w}] [expr {$yend + $e}]
    } else {
        paintrect $layer [expr {$x - $w}] [expr {$yend - $e}] [expr {$x + $w}] $y0
    }
    if {$layer eq "metal1"} {via via1 $x $yt $net} else {via via2 $x $yt $net}
    # A tap stub ends on the tie strip through an mcon, which metal1 covers by 0.06 um.
    if {$net in {VSS VDD} && abs($offset) == 0.65} {
        paintrect viali [expr {$x - 0.085}] [expr {$y0 - 0.085}] [expr {$x + 0.085}] [expr {$y0 + 0.085}]
        paintrect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.145}] [expr {$x + 0.13}] [expr {$y0 + 0.145}]
    }
}

# DRAW VERTICALS
foreach v $verticals {
    lassign $v net x channels
    set ys {}
    foreach channel $channels {
        foreach row [rowsof $channel $net] {
            set yt [trackrow $channel $row]
            lappend ys $yt
            via via2 $x $yt $net
        }
    }
    paintrect metal3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# DRAW TRACKS
# The spine's VSS rows are shields and run its whole length.
set a 1e9
set b -1e9
dict for {key s} $span {
    if {[lindex $key 0] eq "G"} {
        set a [expr {min($a, [lindex $s 0])}]
        set b [expr {max($b, [lindex $s 1])}]
    }
}
foreach row [rowsof G VSS] {dict set span [list G $row VSS] [list $a $b]}
dict for {key s} $span {
    lassign $key channel row net
    lassign $s a b
    set yt [trackrow $channel $row]
    paintrect metal2 [expr {$a - 0.22}] [expr {$yt - 0.16}] [expr {$b + 0.22}] [expr {$yt + 0.16}]
}

# PORTS
# Inputs are labelled on their gate tracks, the capacitor inputs on their bottom plates.
proc portlabel {name layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name c $layer
    port make
}
foreach p $ports {
    lassign $p name x y
    paintrect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    portlabel $name metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach {name channel} {
    sign_i M_b sign_q M_t weight0 M_b weight3 M_b weight4 M_b weight7 M_b
    weight1 M_t weight2 M_t weight5 M_t weight6 M_t
    outp G outn G ibias T_b VDD PD_b VSS PD_b
} {
    set row [lindex [rowsof $channel $name] 0]
    set a [lindex [dict get $span [list $channel $row $name]] 0]
    set yt [trackrow $channel $row]
    portlabel $name metal2 [expr {$a - 0.1}] [expr {$yt - 0.1}] [expr {$a + 0.1}] [expr {$yt + 0.1}]
}

# WRITE
# The startup cell is dropped first, because writeall cannot save a cell with no name.
select top cell
lassign [box values] left bottom right top
puts "pi: [format %.2f [expr {($right - $left) / 200.0}]] x [format %.2f [expr {($top - $bottom) / 200.0}]] um"
catch {cellname delete (UNNAMED)}
writeall force
gds write pi
quit -noprompt
