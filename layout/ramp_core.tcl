proc um {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $level]
    box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# generator cells, moved so the gate centre is the origin
proc device {type w l} {
    set name ${type}_w[string map {. p} $w]_l[string map {. p} $l]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__${type}_01v8_draw [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
        box -40um -40um 40um 40um
        select area
        move n [um [dict get {nfet 0.155 pfet 0.18} $type]]
        select clear
        load ramp_core -silent
    }
    return $name
}

proc passive {name kind params} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    load ramp_core -silent
    return $name
}

# taps under a met1 rail
proc tap {type x1 y1 x2 y2} {
    set ym [expr {($y1 + $y2) / 2.0}]
    rect [dict get {p psd n nsd} $type] $x1 $y1 $x2 $y2
    rect [dict get {p psc n nsc} $type] [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$ym - 0.085}] [expr {$x2 - 0.1}] [expr {$ym + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]
}

proc stub {x y1 y2} {rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]}

# trunks: one met3 column a net, at trunk_x, joined by via2 wherever a track reaches it
proc trunk_point {net y} {
    global trunk_y
    dict lappend trunk_y $net $y
}

proc track {net y xs} {
    global trunk_x
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        lappend xs $tx
        via 2 $tx $y
        trunk_point $net $y
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

# one row of transistors, gates wired up to the top channel and diffusions down to the
# bottom channel, sources on the rail where the net is the rail's; returns the row's bottom
# devs: {w l gate source drain}; a gate of "dummy" ties gate and drain to the source,
# and a net starting with "_" is a local node bridged to the next device
proc row {ytop type rail xstart tops bots devs} {
    set gtop [dict get {nfet 0.39 pfet 0.435} $type]
    set wmax 0
    foreach dev $devs {set wmax [expr {max($wmax, [lindex $dev 0])}]}
    set y0 [expr {$ytop - 0.6 * [llength $tops] - $gtop - 0.4 - $wmax / 2.0}]
    set ybot0 [expr {$y0 - $wmax / 2.0 - 0.6}]
    set yrail [expr {$ybot0 - 0.6 * [llength $bots] - 0.1}]
    set pins {}
    set x $xstart
    foreach dev $devs {
        lassign $dev w l gate source drain
        set x [expr {$x + $l / 2.0 + 0.29}]
        place [device $type $w $l] $x $y0
        set xs [expr {$x - $l / 2.0 - 0.145}]
        set xd [expr {$x + $l / 2.0 + 0.145}]
        if {$gate eq "dummy"} {
            rect m1 [expr {$xs - 0.115}] [expr {$y0 + $w / 2.0 - 0.3}] [expr {$x - $l / 2.0 + 0.1}] [expr {$y0 + $w / 2.0 + $gtop}]
            set drain $source
        } else {
            lappend pins top $gate $x [expr {$y0 + $w / 2.0 + $gtop - 0.05}]
        }
        lappend pins bot $source $xs [expr {$y0 - $w / 2.0 + 0.1}] bot $drain $xd [expr {$y0 - $w / 2.0 + 0.1}]
        set x [expr {$x + $l / 2.0 + 0.29 + 0.3}]
    }
    set xend [expr {$x - 0.3}]

    # stubs and tracks
    set bridges {}
    set tracks {}
    foreach {side net px py} $pins {
        if {[string index $net 0] eq "_"} {
            dict lappend bridges $net $px
        } elseif {$net eq $rail} {
            stub $px $py [expr {$yrail + 0.2}]
        } else {
            set list [expr {$side eq "top" ? $tops : $bots}]
            set index [lsearch $list $net]
            set ty [expr {$side eq "top" ? $ytop - 0.3 - 0.6 * ([llength $tops] - 1 - $index) : $ybot0 - 0.6 * $index}]
            stub $px $py $ty
            via 1 $px $ty
            dict lappend tracks $net,$ty $px
        }
    }
    foreach {net xs} $bridges {
        rect m1 [tcl::mathfunc::min {*}$xs] [expr {$y0 - 0.4}] [tcl::mathfunc::max {*}$xs] [expr {$y0 + 0.4}]
    }
    foreach {key xs} $tracks {
        lassign [split $key ,] net ty
        track $net $ty $xs
        set xs [lsort -real $xs]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < 0.7} {rect m1 $xa [expr {$ty - 0.13}] $xb [expr {$ty + 0.13}]}
        }
    }

    # rail with its taps, and the well of a pmos row
    global trunk_x
    set rx1 [expr {$xstart - 0.3}]
    set rx2 [expr {$xend + 0.3}]
    rect m1 [expr {min($rx1, [dict get $trunk_x $rail] - 0.2)}] [expr {$yrail - 0.3}] [expr {max($rx2, [dict get $trunk_x $rail] + 0.2)}] [expr {$yrail + 0.3}]
    tap [expr {$type eq "nfet" ? "p" : "n"}] $rx1 [expr {$yrail - 0.25}] $rx2 [expr {$yrail + 0.25}]
    via 1 [dict get $trunk_x $rail] $yrail
    via 2 [dict get $trunk_x $rail] $yrail
    trunk_point $rail $yrail
    if {$type eq "pfet"} {
        rect nwell [expr {$rx1 - 0.2}] [expr {$yrail - 0.45}] [expr {$rx2 + 0.2}] [expr {$y0 + $wmax / 2.0 + 0.55}]
    }
    return [expr {$yrail - 0.7}]
}

load ramp_core -silent

# trunk columns: global ones left of everything, the dac's split groups right of the array,
# the op-amp's own right of its rows
set pitch_x 11.2
set pitch_y 6.8
set trunk_x {}
foreach net {ramp sum isnk cg0 cg1 cg2 cg3 cg4 cg5 vdda vssa xr1 xf1 xf4 pb nb iref vref rstn rstp rst t0 t1 t2 t3 t4 t5} {
    dict set trunk_x $net [expr {-6.3 - 0.9 * [dict size $trunk_x]}]
}
foreach net {xr2 xf2 xf3} index {0 1 2} {
    dict set trunk_x $net [expr {32 * $pitch_x + 8.0 + 0.9 * $index}]
}
foreach net {tail d1 amp_out o1} index {0 1 2 3} {
    dict set trunk_x $net [expr {18.5 + 0.9 * $index}]
}
set trunk_y {}

# trim dac unit: l=8 source and l=2 cascode sharing the contact of their internal node
set source_cell [device pfet 1 8]
set cascode_cell [device pfet 1 2]
load dac_pair -silent
place $source_cell 0 0
place $cascode_cell 5.29 0
flatten dac_unit
load ramp_core -silent

# array roles, 19 x 31 inside a ring of dummies, point symmetric about the centre cell:
# each bit's units, the reference (xr1 above, xr2 below) and the fixed part (xf1, xf2 above,
# xf3, xf4 below) have their centroid there
set roles {}
set bit_rows {5 4 5 3 5 2 5 4 1}
set bit_cols {5a {3 11 19 27} 5b {7 13 17 23} 4 {5 12 18 25} 3 {1 9 21 29} 2 {8 22} 1 {15}}
for {set r 0} {$r < 9} {incr r} {
    set bit [lindex $bit_rows $r]
    set key [expr {$bit == 5 ? ($r % 4 == 0 ? "5a" : "5b") : $bit}]
    set units [dict get $bit_cols $key]
    set free {}
    for {set c 0} {$c < 31} {incr c} {
        if {$c in $units} {dict set roles $r,$c [list unit cg$bit]} else {lappend free $c}
    }
    set fixed {}
    for {set k 0} {$k < 10} {incr k} {lappend fixed [lindex $free [expr {int(($k + 0.5) * [llength $free] / 10)}]]}
    foreach c $free {
        set k [lsearch $fixed $c]
        if {$k < 0} {
            dict set roles $r,$c {ref xr1}
        } else {
            dict set roles $r,$c [list fix [expr {$r < 4 || ($r == 4 && $k < 5) ? "xf1" : "xf2"}]]
        }
    }
}
set mirror {xr1 xr2 xf1 xf3 xf2 xf4}
foreach {key role} $roles {
    lassign [split $key ,] r c
    lassign $role kind net
    dict set roles [expr {18 - $r}],[expr {30 - $c}] [list $kind [string map $mirror $net]]
}
for {set c 0} {$c < 31} {incr c} {
    if {$c == 15} {
        dict set roles 9,$c {unit cg0}
    } elseif {$c % 3 == 0 || $c in {13 14 16 17}} {
        dict set roles 9,$c {dummy {}}
    } else {
        dict set roles 9,$c [list ref [expr {$c < 15 ? "xr1" : "xr2"}]]
    }
}

# dac array: gates up to pb, pcas (isnk) and the bit lines; drains, internal nodes
# and dummies down to the channel and the vdda rail under each row
set yd 0.0
set tracks {}
set sum_rows {}
for {set i 0} {$i < 21} {incr i} {
    set y [expr {$yd + $i * $pitch_y}]
    for {set j 0} {$j < 33} {incr j} {
        set x [expr {$j * $pitch_x}]
        set role {dummy {}}
        if {$i > 0 && $i < 20 && $j > 0 && $j < 32} {set role [dict get $roles [expr {$i - 1}],[expr {$j - 1}]]}
        lassign $role kind net
        place dac_unit $x $y
        stub [expr {$x - 4.145}] [expr {$y - 0.4}] [expr {$y - 3.3}]
        set gates [dict get {dummy {} ref {pb isnk} fix {pb isnk} unit {pb cg}} $kind]
        set gates [string map [list cg $net] $gates]
        foreach gate $gates gx {0 5.29} {
            if {$gate eq ""} continue
            set ty [expr {$y + ($gate eq "pb" ? 1.4 : $gate eq "isnk" ? 2.0 : 2.6)}]
            stub [expr {$x + $gx}] [expr {$y + 0.9}] $ty
            via 1 [expr {$x + $gx}] $ty
            dict lappend tracks $gate,$ty [expr {$x + $gx}]
        }
        switch $kind {
            dummy {
                rect m1 [expr {$x - 4.26}] [expr {$y + 0.2}] [expr {$x - 3.88}] [expr {$y + 0.935}]
                rect m1 [expr {$x + 6.17}] [expr {$y + 0.2}] [expr {$x + 6.55}] [expr {$y + 0.935}]
                stub [expr {$x + 4.145}] [expr {$y - 0.4}] [expr {$y - 3.3}]
                stub [expr {$x + 6.435}] [expr {$y - 0.4}] [expr {$y - 3.3}]
                continue
            }
            ref {set drain pb; set dy -1.6; set xy -2.2}
            fix {set drain sum; set dy -1.0; set xy -2.8}
            unit {set drain sum; set dy -1.0; set xy {}}
        }
        stub [expr {$x + 6.435}] [expr {$y - 0.4}] [expr {$y + $dy}]
        via 1 [expr {$x + 6.435}] [expr {$y + $dy}]
        if {$drain eq "sum"} {
            via 2 [expr {$x + 6.435}] [expr {$y + $dy}]
            rect m3 [expr {$x + 6.235}] [expr {$y + $dy - 0.31}] [expr {$x + 6.635}] [expr {$y + $dy + 0.31}]
            via 3 [expr {$x + 6.435}] [expr {$y + $dy}]
            dict lappend sum_rows [expr {$y + $dy}] [expr {$x + 6.435}]
        } else {
            dict lappend tracks $drain,[expr {$y + $dy}] [expr {$x + 6.435}]
        }
        if {$xy ne ""} {
            stub [expr {$x + 4.145}] [expr {$y - 0.4}] [expr {$y + $xy}]
            via 1 [expr {$x + 4.145}] [expr {$y + $xy}]
            dict lappend tracks $net,[expr {$y + $xy}] [expr {$x + 4.145}]
        }
    }
    rect m1 -5.5 [expr {$y - 3.75}] [expr {32 * $pitch_x + 7.7}] [expr {$y - 3.15}]
    tap n -4.5 [expr {$y - 3.7}] [expr {32 * $pitch_x + 6.7}] [expr {$y - 3.2}]
}
foreach {key xs} $tracks {
    lassign [split $key ,] net ty
    track $net $ty $xs
}

# the summing node runs in met4, away from the met2 bias tracks, because its capacitance
# loads the op-amp output through c_int and costs phase margin
foreach {ty xs} $sum_rows {
    rect m4 [expr {[dict get $trunk_x sum] - 0.2}] [expr {$ty - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.15}]
    via 3 [dict get $trunk_x sum] $ty
    trunk_point sum $ty
}
set dac_top [expr {$yd + 20 * $pitch_y + 1.2}]
rect nwell -4.9 [expr {$yd - 3.95}] [expr {32 * $pitch_x + 7.1}] $dac_top
rect m1 -5.5 [expr {$yd - 3.75}] -4.9 [expr {$dac_top - 4.0}]
rect m1 [expr {32 * $pitch_x + 7.1}] [expr {$yd - 3.75}] [expr {32 * $pitch_x + 7.7}] [expr {$dac_top - 4.0}]

# dac supply to the vdda trunk
rect m1 [expr {[dict get $trunk_x vdda] - 0.2}] [expr {$yd - 3.75}] -5.5 [expr {$yd - 3.15}]
via 1 [dict get $trunk_x vdda] [expr {$yd - 3.45}]
via 2 [dict get $trunk_x vdda] [expr {$yd - 3.45}]
trunk_point vdda [expr {$yd - 3.45}]

# c_int: bottom plates (ramp) joined in met3, top plates (sum) strapped in met5
# each top plate is contacted over a tenth of its width, because magic extracts the met4
# over the plate as capacitance across c_int, 80 fF a unit at full cover
set mim [passive cap30 cap_mim_m3_1 {w 30 l 30 ccov 10}]
set ymim [expr {$yd - 21.0}]
for {set k 0} {$k < 11} {incr k} {
    set xc [expr {18.0 + 33 * $k}]
    place $mim $xc $ymim
    via 4 [expr {$xc - 0.73}] $ymim
    if {$k > 0} {rect m3 [expr {$xc - 17.2}] [expr {$ymim - 2}] [expr {$xc - 15.8}] [expr {$ymim + 2}]}
}
set xsum [dict get $trunk_x sum]
rect m5 [expr {$xsum - 1.0}] [expr {$ymim - 1.0}] [expr {18.0 + 33 * 10}] [expr {$ymim + 1.0}]
rect m4 [expr {$xsum - 0.7}] [expr {$ymim - 2.0}] [expr {$xsum + 0.7}] [expr {$ymim + 0.7}]
via 4 $xsum $ymim
via 3 $xsum [expr {$ymim - 1.5}]
trunk_point sum [expr {$ymim - 1.5}]
rect m3 [expr {[dict get $trunk_x ramp] - 0.2}] [expr {$ymim - 2}] 2.5 [expr {$ymim + 2}]
trunk_point ramp $ymim

# op-amp, reset switch and bit switches, rows from the top down
set y [expr {$ymim - 17.0}]
set bits {}
foreach k {5 4 3 2 1 0} {lappend bits [list 1 1 t$k vdda cg$k]}
set y [row $y pfet vdda 0 {rstn rstp rst t0 t1 t2 t3 t4 t5} {rstn rstp ramp sum cg0 cg1 cg2 cg3 cg4 cg5} [concat {
    {8 0.15 rstn ramp sum} {4 0.15 rstp sum sum} {2 0.15 rst vdda rstn} {2 0.15 rstn vdda rstp}} $bits]]
set bits {}
foreach k {5 4 3 2 1 0} {lappend bits [list 1 1 t$k isnk cg$k]}
set y [row $y nfet vssa 0 {rstn rstp rst t0 t1 t2 t3 t4 t5} {rstn rstp ramp sum cg0 cg1 cg2 cg3 cg4 cg5 isnk} [concat {
    {4 0.15 rstp ramp sum} {2 0.15 rstn sum sum} {1 0.15 rst vssa rstn} {1 0.15 rstn vssa rstp}} $bits]]

# mirror load and second stage
set ymirror $y
set y [row $y pfet vdda 0 {d1 o1} {d1 o1 amp_out} {
    {10 0.5 dummy vdda vdda} {10 0.5 d1 vdda d1} {10 0.5 d1 vdda o1}
    {10 0.5 o1 vdda amp_out} {10 0.5 o1 vdda amp_out} {10 0.5 o1 vdda amp_out}
    {10 0.5 o1 vdda amp_out} {10 0.5 o1 vdda amp_out} {10 0.5 o1 vdda amp_out}
    {10 0.5 dummy vdda vdda}}]

# input pair as a cross-coupled quad, each half w=4
set y [row $y nfet vssa 0 {sum vref} {tail d1 o1} {
    {4 1 dummy vssa vssa} {4 1 vref tail o1} {4 1 sum tail d1} {4 1 dummy vssa vssa}}]
set y [row $y nfet vssa 0 {sum vref} {tail d1 o1} {
    {4 1 dummy vssa vssa} {4 1 sum tail d1} {4 1 vref tail o1} {4 1 dummy vssa vssa}}]

# tail and second-stage sinks, four tail units spread among the twelve
set stacks {}
set tail 0
set sink 0
for {set k 0} {$k < 16} {incr k} {
    if {$k in {3 6 9 12}} {
        set node _t[incr tail]
        set drain tail
    } else {
        set node _s[incr sink]
        set drain amp_out
    }
    lappend stacks [list 8 8 nb vssa $node] [list 2 0.5 iref $node $drain]
}
set y [row $y nfet vssa 0 {nb iref} {tail amp_out} $stacks]

# miller capacitor (top plate on the output) and nulling resistor
set xcc 34.5
set ycc [expr {$ymirror - 6.0}]
place [passive cap20 cap_mim_m3_1 {w 20 l 20}] $xcc $ycc
rect m4 [expr {[dict get $trunk_x amp_out] - 0.3}] [expr {$ycc - 1.0}] [expr {$xcc - 5.0}] [expr {$ycc + 1.0}]
via 3 [dict get $trunk_x amp_out] $ycc
trunk_point amp_out $ycc
set yrz [expr {$ycc - 19.0}]
place [passive rz res_high_po_0p35 {w 0.35 l 9 guard 0}] $xcc $yrz
rect m3 [expr {$xcc - 0.3}] [expr {$yrz + 5.8}] [expr {$xcc + 0.3}] [expr {$ycc - 9.9}]
foreach side {1 -1} {
    via 1 $xcc [expr {$yrz + $side * 5.0}]
    via 2 $xcc [expr {$yrz + $side * 6.0}]
    rect m2 [expr {$xcc - 0.15}] [expr {$yrz + $side * 4.9}] [expr {$xcc + 0.15}] [expr {$yrz + $side * 6.1}]
}
rect m3 [expr {[dict get $trunk_x o1] - 0.2}] [expr {$yrz - 6.2}] [expr {$xcc + 0.2}] [expr {$yrz - 5.8}]
trunk_point o1 [expr {$yrz - 6.0}]

# reference resistor of the dac, pads placed clear of the array's tracks
set xres -22.0
set yres -8.98
place [passive rself res_high_po_0p35 {w 0.35 l 85 guard 0}] $xres [expr {$yres + 43.54}]
foreach net {isnk pb} ypad [list $yres [expr {$yres + 87.08}]] {
    via 1 $xres $ypad
    rect m2 [expr {$xres - 0.15}] [expr {$ypad - 0.15}] [dict get $trunk_x $net] [expr {$ypad + 0.15}]
    via 2 [dict get $trunk_x $net] $ypad
    trunk_point $net $ypad
}

# trunks and port labels
foreach {net ys} $trunk_y {
    set x [dict get $trunk_x $net]
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}
foreach net {vssa iref nb isnk vref rst t5 t4 t3 t2 t1 t0 sum amp_out ramp} {
    set x [dict get $trunk_x $net]
    set y [tcl::mathfunc::max {*}[dict get $trunk_y $net]]
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal3
}
box [um -5.5] [um 10.0] [um -4.9] [um 10.6]
label vdda c metal1

select top cell
file mkdir build/layout
gds write build/layout/ramp_core.gds
quit -noprompt
