# slice1: INT1 with the tuning master's replica quad and Rm
# run from the repository's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slice1.tcl

# sizes from the design script
set values {}
set file [open spice/values.spice]
foreach text [split [read $file] \n] {
    if {[regexp {^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)} $text -> key value]} {
        dict set values $key $value
    }
}
close $file
foreach key {rm_l int1_rvin_l int1_ry1_l int1_ry2_l int1_c_quarter int1_lead_nf int1_lead_w} {
    set $key [dict get $values $key]
}

# op amp sizes as in build/xschem/ota.spice (ccw=24, wz=24), widths per finger
set bias_w 10
set bias_l 1
set tail_fingers 4
set cmfb_tail_fingers 2
set source_fingers 18
set pair_w 15
set pair_l 3
set pair_fingers 16
set load_w 6
set load_l 8
set cmfb_w 1
set cmfb_l 2
set cmfb_fingers 4
set out_w 8
set out_l 0.5
set out_fingers 18
set null_fingers 3
set miller 24
set sense_c 10
set sense_l 270
set sense_segments 10

# quads, lead devices and resets
set unit_w 2.5
set unit_l 1
set reset_l 0.15
set reset_out_w 4
set reset_sum_w 1
if {abs($int1_lead_w / $int1_lead_nf - $unit_w) > 1e-6} {
    error "lead fingers of [expr {$int1_lead_w / $int1_lead_nf}] um do not fit the quad row"
}

drc off
set top slice1
load $top -silent

proc on_grid {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# vias centred on x y, both metals running along dir (v or h)
proc via1 {x y {dir v} {length 0.26}} {
    set half [expr {$length / 2.0}]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - $half - 0.05}] [expr {$x + 0.13}] [expr {$y + $half + 0.05}]
        rect m2 [expr {$x - 0.13}] [expr {$y - $half - 0.05}] [expr {$x + 0.13}] [expr {$y + $half + 0.05}]
        rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
    } else {
        rect m1 [expr {$x - $half - 0.05}] [expr {$y - 0.13}] [expr {$x + $half + 0.05}] [expr {$y + 0.13}]
        rect m2 [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$y + 0.18}]
        rect via1 [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m1 to m4, with enough m3 and m4 for their minimum areas
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}

proc tap {kind x1 x2 y} {
    if {$kind eq "n"} {set diff nsd; set contact nsc} else {set diff psd; set contact psc}
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.085}] [expr {$x2 - 0.02}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}

proc tag {net layer x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $net FreeSans 0.4 0 0 0 c $layer
}

# The generators draw at the edit cell's origin, whatever the box, so each
# device gets a cell of its own. The mos generator centres the bounding box
# rather than the gate, so the centre of the marking layer is measured.
proc devcell {device params {mark ""}} {
    global top centre
    set name [string map {. p - m} "${device}_[join [dict values $params] _]"]
    if {![info exists centre($name)]} {
        load $name -silent
        box 0 0 0 0
        sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
        set centre($name) {0 0}
        if {$mark ne ""} {
            select top cell
            select clear
            box values -1000000 -1000000 1000000 1000000
            select area $mark
            # internal units of 5 nm
            lassign [select bbox] x1 y1 x2 y2
            set centre($name) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
            select clear
        }
        load $top -silent
    }
    return $name
}

proc place {cell x y} {
    lassign $::centre($cell) dx dy
    set x [on_grid [expr {$x - $dx}]]
    set y [on_grid [expr {$y - $dy}]]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc mos {device w l x y side} {
    set gate [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_lvt pfetlvt} $device]
    set params [dict create w $w l $l nf 1 guard 0 topc [expr {$side eq "T"}] botc [expr {$side eq "B"}]]
    place [devcell $device $params $gate] $x $y
}

proc mim {side x y} {
    place [devcell cap_mim_m3_1 [dict create w $side l $side] mimcap] $x $y
}

proc res {kind l x y} {
    place [devcell res_high_po_$kind [dict create l $l guard 0]] $x $y
}

proc repeat {count list} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {lappend out {*}$list}
    return $out
}

# rows of single-finger devices that share diffusion
#   strip: +net or -net sends a stub up or down to that net's m3 track
#   finger: T:gate or B:gate has its gate contact on top or at the bottom;
#     gate ~ ties it to the row's tap, < or > to the strip on that side
#   | breaks the diffusion
# The contacts of one gate net on one side are joined by an m1 bar, so no
# other contact may lie between them on that side.
proc row_nets {spec} {
    set nets(T) {}
    set nets(B) {}
    foreach token $spec {
        if {[string match {[TB]:*} $token]} {
            lassign [split $token :] side gate
            if {![string match {[~<>]} $gate]} {lappend nets($side) $gate}
        } elseif {$token ne "|"} {
            set net [string range $token 1 end]
            switch -- [string index $token 0] {
                + {lappend nets(T) $net}
                - {lappend nets(B) $net}
            }
        }
    }
    return [list [lsort -unique $nets(T)] [lsort -unique $nets(B)]]
}

proc row_size {w l spec} {
    set width 0
    foreach token $spec {
        if {$token eq "|"} {
            set width [expr {$width + 1.2}]
        } elseif {[string match {[TB]:*} $token]} {
            set width [expr {$width + $l + 0.29}]
        }
    }
    lassign [row_nets $spec] up down
    set half [expr {$w / 2.0 + 2.3}]
    return [list $width [expr {$half + 0.8 * max([llength $up] - 1, 0)}] \
        [expr {$half + 0.8 * max([llength $down] - 1, 0)}]]
}

proc row {name device w l x0 y0 rail spec} {
    global track rowbox
    if {[string match p* $device]} {
        set contact_gap 0.32
        set kind n
    } else {
        set contact_gap 0.275
        set kind p
    }
    set pitch [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]
    set x $x0
    set strips {}
    set fingers {}
    foreach token $spec {
        if {$token eq "|"} {
            set x [expr {$x + 1.2}]
        } elseif {[string match {[TB]:*} $token]} {
            set finger_x [expr {$x + $pitch / 2.0}]
            lassign [split $token :] side gate
            lappend fingers [list $finger_x $side $gate [expr {[llength $strips] - 1}]]
            mos $device $w $l $finger_x $y0 $side
            set x [expr {$x + $pitch}]
        } else {
            lappend strips [list $x [string index $token 0] [string range $token 1 end]]
        }
    }
    set left [expr {[lindex $strips 0 0] - 0.6}]
    set right [expr {[lindex $strips end 0] + 0.6}]

    # taps, well and tracks
    set tap_y(T) [expr {$y0 + $half + 1.1}]
    set tap_y(B) [expr {$y0 - $half - 1.1}]
    tap $kind $left $right $tap_y(T)
    tap $kind $left $right $tap_y(B)
    if {$kind eq "n"} {
        rect nwell [expr {$left - 0.4}] [expr {$tap_y(B) - 0.45}] [expr {$right + 0.4}] [expr {$tap_y(T) + 0.45}]
    }
    lassign [row_size $w $l $spec] width up down
    set rowbox($name) [list $left [expr {$y0 - $down}] $right [expr {$y0 + $up}]]

    # gate bars, each left where no neighbouring strip sends its stub the
    # same way
    set pad_y(T) [expr {$y0 + $half + $contact_gap}]
    set pad_y(B) [expr {$y0 - $half - $contact_gap}]
    set bars [dict create]
    foreach finger $fingers {
        lassign $finger finger_x side gate
        if {![string match {[~<>]} $gate]} {dict lappend bars "$side $gate" $finger}
    }
    set stubs {}
    foreach strip $strips {
        lassign $strip strip_x dir net
        if {$dir ne "."} {lappend stubs [list [expr {$dir eq "+" ? "T" : "B"}] $net $strip_x]}
    }
    dict for {key list} $bars {
        lassign $key side gate
        set pick [lindex $list [expr {[llength $list] / 2}]]
        foreach finger $list {
            set index [lindex $finger 3]
            set clear 1
            foreach k [list $index [expr {$index + 1}]] {
                set dir [lindex $strips $k 1]
                if {($dir eq "+" && $side eq "T") || ($dir eq "-" && $side eq "B")} {set clear 0}
            }
            if {$clear} {
                set pick $finger
                break
            }
        }
        dict set bars $key [list $list [lindex $pick 0]]
        lappend stubs [list $side $gate [lindex $pick 0]]
    }

    # tracks only as long as their stubs need
    foreach side {T B} sign {1 -1} nets [row_nets $spec] {
        set i 0
        foreach net $nets {
            set y [expr {$y0 + $sign * ($half + 1.9 + 0.8 * $i)}]
            set xs [lmap stub [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $stubs $side] $net] {lindex $stub 2}]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
            set track($name,$side,$net) [list $y $x1 $x2]
            hwire m3 $y $x1 $x2
            incr i
        }
    }

    # strips to their tracks; a rail strip also takes the tap it crosses
    foreach strip $strips {
        lassign $strip strip_x dir net
        if {$dir eq "."} continue
        set side [expr {$dir eq "+" ? "T" : "B"}]
        via1 $strip_x $y0 v [expr {min($w - 0.5, 4.0)}]
        set y [track_y $name $side $net]
        vwire m2 $strip_x $y0 $y 0.26
        via2 $strip_x $y
        if {$net eq $rail} {via1 $strip_x $tap_y($side)}
    }

    # gates
    foreach finger $fingers {
        lassign $finger finger_x side gate index
        set y $pad_y($side)
        set sign [expr {$side eq "T" ? 1 : -1}]
        switch -- $gate {
            "~" {
                set x1 [expr {[lindex $strips $index 0] - 0.13}]
                set x2 [expr {[lindex $strips [expr {$index + 1}] 0] + 0.13}]
                rect m1 [expr {$finger_x - $pad}] $y [expr {$finger_x + $pad}] $tap_y($side)
                rect m1 $x1 [expr {($y + $tap_y($side)) / 2.0}] $x2 $tap_y($side)
            }
            "<" - ">" {
                set strip_x [lindex $strips [expr {$gate eq "<" ? $index : $index + 1}] 0]
                rect m1 [expr {min($strip_x - 0.115, $finger_x)}] [expr {$y - $sign * 0.4}] \
                    [expr {max($strip_x + 0.115, $finger_x)}] [expr {$y + $sign * 0.115}]
                rect m1 [expr {$finger_x - $pad}] [expr {$y - 0.115}] [expr {$finger_x + $pad}] [expr {$y + 0.115}]
            }
        }
    }
    dict for {key value} $bars {
        lassign $key side gate
        lassign $value list x
        set sign [expr {$side eq "T" ? 1 : -1}]
        set y $pad_y($side)
        rect m1 [expr {[lindex $list 0 0] - $pad}] [expr {$y - 0.115}] \
            [expr {[lindex $list end 0] + $pad}] [expr {$y + 0.115}]
        set via_y [expr {$y + $sign * 0.015}]
        via1 $x $via_y h
        set y [track_y $name $side $gate]
        vwire m2 $x $via_y $y 0.26
        via2 $x $y
    }
}

# m3 tracks run along x, m4 drops along y
proc track_y {name side net} {lindex $::track($name,$side,$net) 0}

proc reach {name side net x} {
    lassign $::track($name,$side,$net) y left right
    if {$x < $left + 0.3} {
        hwire m3 $y [expr {$x - 0.3}] $left
        set ::track($name,$side,$net) [list $y [expr {$x - 0.3}] $right]
    } elseif {$x > $right - 0.3} {
        hwire m3 $y $right [expr {$x + 0.3}]
        set ::track($name,$side,$net) [list $y $left [expr {$x + 0.3}]]
    }
    return $y
}

# One drop at x joins tracks given as {row side net}. A plain y joins m3
# that is already at x, and {m4 y} joins m4.
proc drop {x args} {
    set ys {}
    foreach point $args {
        if {[llength $point] == 3} {
            set y [reach {*}$point $x]
            via3 $x $y
        } elseif {[llength $point] == 2} {
            set y [lindex $point 1]
        } else {
            set y $point
            via3 $x $y
        }
        lappend ys $y
    }
    vwire m4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
}

# op amp rows, mirrored about ota_x
set ota_x 45
set ota_top 150

set tail_pairs [expr {$tail_fingers / 4}]
set spec(bias) [concat {+vdd B:~ +vdd} \
    [repeat [expr {$source_fingers / 2}] {T:pb1 -outp T:pb1 +vdd}] \
    [repeat $tail_pairs {T:pb1 -tail T:pb1 +vdd}] \
    [repeat [expr {$cmfb_tail_fingers / 2}] {T:pb1 -ctail T:pb1 +vdd}] \
    [repeat $tail_pairs {T:pb1 -tail T:pb1 +vdd}] \
    [repeat [expr {$source_fingers / 2}] {T:pb1 -outn T:pb1 +vdd}] \
    {B:~ +vdd T:pb1 -vfix}]

# The input pair is split into two rows, ABBA over BAAB, because its
# fingers of 30 um would leave the middle of the diffusion too far from
# the well taps (LU.3). Its dummies sit on tail, the well's own potential.
set a {T:inp -xp T:inp +tail}
set b {B:inn -xn B:inn +tail}
set spec(pair1) [concat {+tail B:~ +tail} [repeat [expr {$pair_fingers / 8}] [concat $a $b $b $a]] {B:~ +tail}]
set spec(pair2) [concat {+tail B:~ +tail} [repeat [expr {$pair_fingers / 8}] [concat $b $a $a $b]] {B:~ +tail}]

set a {T:cm -vctl T:cm +ctail}
set b {B:vcm -vdum B:vcm +ctail}
set spec(cmfb) [concat {+ctail B:~ +ctail} [repeat [expr {$cmfb_fingers / 4}] [concat $a $b $b $a]] {B:~ +ctail}]

set spec(load) {-vss T:~ -vss B:vfix +xp T:vctl -vss B:vfix -vfix | +vctl T:vctl -vss T:vctl +xn B:vfix -vss T:~ -vss | +vdum T:< -vss}

set null_p [lrange [repeat [expr {($null_fingers + 1) / 2}] {-zp T:zb -xp T:zb}] 0 [expr {2 * $null_fingers}]]
set null_n [lrange [repeat [expr {($null_fingers + 1) / 2}] {-xn T:zb -zn T:zb}] 0 [expr {2 * $null_fingers}]]
set spec(out) [concat {-vss B:~ -vss} [repeat [expr {$out_fingers / 2}] {T:xp -outp T:xp -vss}] \
    | $null_p | $null_n | -vss [repeat [expr {$out_fingers / 2}] {T:xn -outn T:xn -vss}] {B:~ -vss}]

set y $ota_top
foreach {name device w l rail} [list \
    bias pfet_01v8 $bias_w $bias_l vdd \
    pair1 pfet_01v8_lvt $pair_w $pair_l tail \
    pair2 pfet_01v8_lvt $pair_w $pair_l tail \
    cmfb pfet_01v8_lvt $cmfb_w $cmfb_l ctail \
    load nfet_01v8 $load_w $load_l vss \
    out nfet_01v8_lvt $out_w $out_l vss] {
    lassign [row_size $w $l $spec($name)] width up down
    set y0 [expr {$y - $up}]
    row $name $device $w $l [expr {$ota_x - $width / 2.0}] $y0 $rail $spec($name)
    set y [expr {$y0 - $down - 1.0}]
}

# op amp wiring
drop 44 {bias B tail} {pair1 T tail} {pair2 T tail}
drop 46 {bias B ctail} {cmfb T ctail}
drop 71 {bias B vfix} {load B vfix}
drop 30 {pair1 B xp} {pair2 B xp} {load T xp} {out T xp} {out B xp}
drop 60 {pair1 B xn} {pair2 B xn} {load T xn} {out T xn} {out B xn}
drop 38 {cmfb B vctl} {load T vctl}
drop 52 {cmfb B vdum} {load T vdum}
drop 84 {pair1 T inp} {pair2 T inp}
drop 85 {pair1 B inn} {pair2 B inn}

# band under the op amp, each Miller capacitor over its CMFB capacitor and
# the sense resistors between them
set band_top [expr {[lindex $rowbox(out) 1] - 1.0}]
set half [expr {$miller / 2.0}]
set miller_y [expr {$band_top - 1.6 - $half}]
set sense_y [expr {$miller_y - $half - 2.0 - $sense_c / 2.0}]
foreach side {p n} sign {-1 1} {
    set x [expr {$ota_x + $sign * 27}]
    set sense_x [expr {$x - $half + $sense_c / 2.0}]
    mim $miller $x $miller_y
    mim $sense_c $sense_x $sense_y
    # bottom plates joined along their left edges
    rect m3 [expr {$x - $half - 0.2}] [expr {$sense_y + $sense_c / 2.0}] [expr {$x - $half + 0.8}] [expr {$miller_y - $half}]
    set cap($side) [list $x $sense_x]
}

# sense resistors as series segments, R1 on the even strips from the left
# and R2 on the odd strips from the right
set segment_l [expr {$sense_l / double($sense_segments)}]
set strips [expr {2 * $sense_segments}]
set last [expr {$strips - 1}]
set sense_pitch 1.2
set sense_row_y [expr {$band_top - 2.6 - $segment_l / 2.0}]
set head(T) [expr {$sense_row_y + $segment_l / 2.0 + 1.0}]
set head(B) [expr {$sense_row_y - $segment_l / 2.0 - 1.0}]
proc strip_x {i} {expr {$::ota_x + ($i - $::last / 2.0) * $::sense_pitch}}
for {set i 0} {$i < $strips} {incr i} {
    res 0p35 $segment_l [strip_x $i] $sense_row_y
}
foreach r {1 2} level {0.5 -0.5} {
    for {set k 0} {$k < $sense_segments - 1} {incr k} {
        set i [expr {$r == 1 ? 2 * $k : $last - 2 * $k}]
        set j [expr {$r == 1 ? $i + 2 : $i - 2}]
        set y [expr {$head([expr {$k % 2 ? "B" : "T"}]) + $level}]
        via1 [strip_x $i] $y
        via1 [strip_x $j] $y
        hwire m2 $y [strip_x $i] [strip_x $j] 0.26
    }
}

# outp and outn tracks under the band, cm below them
set out_y [expr {min($sense_y - $sense_c / 2.0 - 0.2, $head(B) - 1.1) - 1.4}]
set cm_y [expr {$out_y - 0.8}]
foreach {i y} [list 0 $out_y $last $out_y 1 $cm_y [expr {$last - 1}] $cm_y] {
    set x [strip_x $i]
    via1 $x [expr {$head(B) - 0.5}]
    vwire m2 $x [expr {$head(B) - 0.5}] $y 0.26
    via2 $x $y
}
foreach side {p n} {
    lassign $cap($side) x sense_x
    hwire m3 $out_y $sense_x [strip_x [expr {$side eq "p" ? 0 : $last}]]
    rect m3 [expr {$sense_x - 0.5}] [expr {$sense_y - $sense_c / 2.0}] [expr {$sense_x + 0.5}] $out_y
    vwire m4 [expr {$sense_x - 2.0}] $cm_y $sense_y 1.0
    via3 [expr {$sense_x - 2.0}] $cm_y
}
hwire m3 $cm_y [expr {[lindex $cap(p) 1] - 2.4}] [expr {[lindex $cap(n) 1] - 1.6}]
drop 42 {cmfb T cm} $cm_y

# outputs onto tabs of the Miller capacitors' bottom plates, nulling
# devices onto their top plates
foreach side {p n} x {12 78} {
    set cap_x [lindex $cap($side) 0]
    set tab [expr {$miller_y + $half + 1.1}]
    rect m3 [expr {$x - 0.5}] [expr {$miller_y + $half}] [expr {$x + 0.5}] [expr {$tab + 0.3}]
    drop $x [list bias B out$side] [list out B out$side] $tab
    reach out B z$side [expr {$cap_x + 0.5}]
    drop $cap_x [list out B z$side]
    vwire m4 $cap_x [track_y out B z$side] $miller_y 1.0
}

# quads and lead devices in one row of unit devices, INT1's quad and the
# replica each centred on the row with vcp and vcn alternating, the lead
# devices beyond the dummies
set quad_x 116
set quad_top 100.0
set lead_p {}
set lead_n {}
for {set i 0} {$i <= $int1_lead_nf} {incr i} {
    lappend lead_p [expr {$i % 2 ? "-s1p" : "-s1lp"}]
    lappend lead_n [expr {$i % 2 ? "-s1n" : "-s1ln"}]
    if {$i < $int1_lead_nf} {
        lappend lead_p T:vcp
        lappend lead_n T:vcp
    }
}
set units {
    {+x1p T:vcp -s1p} {+xmp B:vcn -dm} {+xmp T:vcp -smp} {+x1p B:vcn -d1}
    {+xmn T:vcp -smn} {+x1n B:vcn -d1} {+x1n T:vcp -s1n} {+xmn B:vcn -dm}
}
set spec(quad) [concat $lead_p | {-vss B:~ -vss} | [join $units " | "] | {-vss B:~ -vss} | [lreverse $lead_n]]
lassign [row_size $unit_w $unit_l $spec(quad)] width up down
set quad_y [expr {$quad_top - $up}]
row quad nfet_01v8 $unit_w $unit_l [expr {$quad_x - $width / 2.0}] $quad_y vss $spec(quad)

# resets
set spec(reset_out) {-vss T:rst -y1p | -y1n T:rst -vss}
set spec(reset_sum) {-vss T:rst -s1p | -s1n T:rst -vss}
set y [expr {[lindex $rowbox(quad) 1] - 1.0}]
foreach name {reset_out reset_sum} w [list $reset_out_w $reset_sum_w] {
    lassign [row_size $w $reset_l $spec($name)] width up down
    set y0 [expr {$y - $up}]
    row $name nfet_01v8 $w $reset_l [expr {$quad_x - $width / 2.0}] $y0 vss $spec($name)
    set y [expr {$y0 - $down - 1.0}]
}

# input resistors and Rm above the quads: each pair mirrored about the
# centre, a dummy at either end, the X side of every strip at the bottom
set inputs [list \
    [list $int1_ry1_l vss vss] \
    [list $int1_rvin_l x1p vinn] \
    [list $int1_ry1_l x1n y1n] \
    [list $int1_ry2_l x1p y2p] \
    [list $rm_l xmp vrefp] \
    [list $rm_l xmn vrefn] \
    [list $int1_ry2_l x1n y2n] \
    [list $int1_ry1_l x1p y1p] \
    [list $int1_rvin_l x1n vinp] \
    [list $int1_ry1_l vss vss]]
set input_pitch 2.4
set span [expr {([llength $inputs] - 1) / 2.0 * $input_pitch + 1.5}]
set tap_y [expr {$quad_top + 0.6}]
set res_bottom [expr {$quad_top + 1.5}]
tap p [expr {$quad_x - $span}] [expr {$quad_x + $span}] $tap_y
foreach x [list [expr {$quad_x - $span}] [expr {$quad_x + $span - 0.74}]] {
    rect m1 [expr {$x + 0.14}] [expr {$quad_y + $unit_w / 2.0 + 1.1}] [expr {$x + 0.6}] $tap_y
}
set x [expr {$quad_x - $span + 1.5}]
set heads_top 0
foreach strip $inputs {
    lassign $strip l lower upper
    res 1p41 $l $x [expr {$res_bottom + 2.08 + $l / 2.0}]
    set lower_y [expr {$res_bottom + 1.0}]
    set upper_y [expr {$res_bottom + 2.16 + $l}]
    if {$lower eq "vss"} {
        rect m1 [expr {$x - 0.3}] $tap_y [expr {$x + 0.3}] $lower_y
        via1 $x $lower_y
        via1 $x $upper_y
        vwire m2 $x $lower_y $upper_y 0.26
    } else {
        stack $x $lower_y
        drop $x [list quad T $lower] [list m4 $lower_y]
        stack $x $upper_y
        set top_head($upper) [list $x $upper_y]
        if {$l < $rm_l} {set heads_top [expr {max($heads_top, $upper_y)}]}
    }
    set x [expr {$x + $input_pitch}]
}

# integrating capacitors as four quarters each, common centroid in two
# columns of four, top plates to the lead nodes and bottom plates to y1
set q $int1_c_quarter
set qh [expr {$q / 2.0}]
set column_a [expr {[lindex $rowbox(quad) 2] + 10.2 + $qh}]
set column_b [expr {$column_a + $q + 7.0}]
set array_top 145.6
set row0_y [expr {$array_top - 0.2 - $qh - 3 * ($q + 2.0)}]
set array_bottom [expr {$row0_y - $qh - 0.2}]
set lane(left,s1lp) [expr {$column_a - $qh - 2.6}]
set lane(left,s1ln) [expr {$column_a - $qh - 1.6}]
foreach net {y1p y1n s1lp s1ln} k {0 1 2 3} {
    set lane(mid,$net) [expr {$column_a + $qh + 2.31 + $k}]
}
set lane(right,y1p) [expr {$column_b + $qh + 2.31}]
set lane(right,y1n) [expr {$column_b + $qh + 3.31}]
set bar(s1lp) [expr {$array_top + 1.5}]
set bar(s1ln) [expr {$array_top + 2.5}]
set bar(y1p) [expr {$array_bottom - 1.5}]
set bar(y1n) [expr {$array_bottom - 2.5}]
foreach key [array names lane] {
    set net [lindex [split $key ,] 1]
    set x $lane($key)
    vwire m3 $x [expr {min($array_bottom, $bar($net))}] [expr {max($array_top, $bar($net))}] 0.5
    via3 $x $bar($net)
    lappend lanes($net) $x
}
foreach net {s1lp s1ln y1p y1n} {
    hwire m4 $bar($net) [expr {[tcl::mathfunc::min {*}$lanes($net)] - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$lanes($net)] + 0.25}] 0.5
}
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$row0_y + $r * ($q + 2.0)}]
    set plus [expr {$r == 0 || $r == 3}]
    foreach column {a b} x [list $column_a $column_b] {
        set side [expr {$plus ? "p" : "n"}]
        mim $q $x $y
        set left [expr {$column eq "a" ? "left" : "mid"}]
        set right [expr {$column eq "a" ? "mid" : "right"}]
        set top_x $lane($left,s1l$side)
        hwire m4 $y [expr {$top_x - 0.25}] [expr {$x - $qh + 0.5}] 1.0
        via3 $top_x $y
        set bottom_x $lane($right,y1$side)
        hwire m4 $y [expr {$x + $qh + 1.16}] [expr {$bottom_x + 0.25}] 1.0
        via3 $bottom_x $y
        set plus [expr {!$plus}]
    }
}

# dummy metal ring, tied to vss below
set ring_x1 [expr {$lane(left,s1lp) - 1.1}]
set ring_x2 [expr {$lane(right,y1n) + 1.1}]
set ring_y1 [expr {$bar(y1n) - 1.0}]
set ring_y2 [expr {$bar(s1ln) + 1.0}]
rect m3 [expr {$ring_x1 - 1.0}] [expr {$ring_y1 - 1.0}] $ring_x2 $ring_y1
rect m3 [expr {$ring_x1 - 1.0}] $ring_y2 [expr {$ring_x2 + 1.0}] [expr {$ring_y2 + 1.0}]
rect m3 [expr {$ring_x1 - 1.0}] $ring_y1 $ring_x1 $ring_y2
rect m3 $ring_x2 [expr {$ring_y1 - 1.0}] [expr {$ring_x2 + 1.0}] $ring_y2

# summing nodes from the quads to the input pair and the resets
drop 90 {pair1 T inp} {quad B s1n}
drop 91 {pair1 B inn} {quad B s1p}
drop 108 {quad B s1p} {reset_sum B s1p}
drop 124 {quad B s1n} {reset_sum B s1n}
foreach {side net} {B s1p B s1n T x1p T x1n} {
    lassign $track(quad,$side,$net) y x1 x2
    tag $net m3 [expr {($x1 + $x2) / 2.0}] $y
}

# quads to capacitors
# A drop must not cross the other net's bar, so the net with the outer bar
# drops farther out.
set gap [expr {$lane(left,s1lp) - 6.0}]
foreach net {s1ln s1lp} x [list $gap [expr {$gap + 1.0}]] {
    hwire m4 $bar($net) $x [tcl::mathfunc::min {*}$lanes($net)] 0.5
    drop $x [list quad B $net] [list m4 $bar($net)]
}
foreach net {y1n y1p} x [list [expr {$gap + 2.0}] [expr {$gap + 3.0}]] y [list [expr {$heads_top + 2.0}] [expr {$heads_top + 1.0}]] {
    hwire m4 $bar($net) $x [tcl::mathfunc::min {*}$lanes($net)] 0.5
    lassign $top_head($net) head_x head_y
    hwire m3 $y [expr {$head_x - 0.3}] [expr {$x + 0.3}]
    drop $x [list reset_out B $net] [list m4 $bar($net)] $y
    drop $head_x [list m4 $head_y] $y
}

# cell edges and ports
set edge_l 3.0
set edge_r [expr {$ring_x2 + 2.5}]
set edge_b -2.0
set edge_t [expr {max($ota_top, $ring_y2 + 1.0, [lindex $top_head(vrefp) 1]) + 1.5}]
set port_index 0
proc port_at {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    tag $net $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    port make [incr ::port_index]
}
proc port_left {net y} {
    hwire m3 $y $::edge_l [expr {$::edge_l + 1.0}]
    port_at $net m3 $::edge_l [expr {$y - 0.2}] [expr {$::edge_l + 0.4}] [expr {$y + 0.2}]
}
proc port_right {net y} {
    port_at $net m3 [expr {$::edge_r - 0.4}] [expr {$y - 0.2}] $::edge_r [expr {$y + 0.2}]
}
proc port_down {net x y} {
    vwire m4 $x $::edge_b $y
    port_at $net m4 [expr {$x - 0.2}] $::edge_b [expr {$x + 0.2}] [expr {$::edge_b + 0.4}]
}
proc port_up {net x y} {
    vwire m4 $x $y $::edge_t
    port_at $net m4 [expr {$x - 0.2}] [expr {$::edge_t - 0.4}] [expr {$x + 0.2}] $::edge_t
}

# one vss bus along the bottom edge
set vss_y [expr {$edge_b + 1.0}]
hwire m3 $vss_y $edge_l $edge_r 0.8
drop 4.6 {load B vss} {out B vss} $vss_y
drop 94 {quad B vss} {reset_out B vss} {reset_sum B vss} $vss_y
drop [expr {$ring_x2 + 0.5}] [expr {$ring_y1 - 0.5}] $vss_y
port_left vss $vss_y

foreach {net row side wire} {vdd bias T vdd pb1 bias T pb1 zb out T zb vcmr cmfb B vcm} {
    port_left $net [reach $row $side $wire [expr {$edge_l + 0.3}]]
}
hwire m3 $out_y $edge_l [strip_x 0]
port_left o1p $out_y
hwire m3 $out_y [strip_x $last] $edge_r
port_right o1n $out_y

foreach {net x points} {
    vcp 96 {{quad T vcp}}
    vcn 97 {{quad B vcn}}
    smp 98 {{quad B smp}}
    smn 99 {{quad B smn}}
    rst 116 {{reset_out T rst} {reset_sum T rst}}
} {
    drop $x {*}$points
    port_down $net $x [tcl::mathfunc::min {*}[lmap point $points {track_y {*}$point}]]
}
foreach {net x} {xmp 103 xmn 129} {
    drop $x [list quad T $net]
    port_up $net $x [track_y quad T $net]
}
foreach net {vinn vinp y1p y1n y2p y2n vrefp vrefn} {
    port_up $net {*}$top_head($net)
}

# bias ports that the op amp does not use
foreach net {nb1 nb2 pb2} y {20 22 24} {
    port_left $net $y
}

select top cell
file mkdir build/layout
gds write build/layout/slice1.gds
quit -noprompt
