# transistor sizes from build/netlist
# name model W L drawn fingers
set device_table {
    M1pt  nfet_01v8_lvt  60   0.35 12
    M1pb  nfet_01v8_lvt  20   1.2  4
    M1nt  nfet_01v8_lvt  60   0.35 12
    M1nb  nfet_01v8_lvt  20   1.2  4
    M1t0  nfet_01v8      10   1    1
    M1t1  nfet_01v8      10   1    1
    M1t2  nfet_01v8      10   1    1
    Mbp   nfet_01v8      25   1    4
    Mbn   nfet_01v8      25   1    4
    Msp   pfet_01v8_lvt  64   2    4
    Msn   pfet_01v8_lvt  64   2    4
    Msd   pfet_01v8_lvt  32   2    2
    Mbd   nfet_01v8      10   1    1
    Mcp   pfet_01v8_lvt  24   20   1
    M1ld  pfet_01v8_lvt  24   1.5  8
    M1lo  pfet_01v8_lvt  24   1.5  8
    M2a   nfet_01v8_lvt  20   0.5  4
    M2b   nfet_01v8_lvt  20   0.5  4
    M2d   pfet_01v8_lvt  20   1    4
    M2o   pfet_01v8_lvt  20   1    4
    M2t0  nfet_01v8      10   1    1
    M2t1  nfet_01v8      10   1    1
    M2t2  nfet_01v8      10   1    1
    M2t3  nfet_01v8      10   1    1
    M2t4  nfet_01v8      10   1    1
    M2t5  nfet_01v8      10   1    1
    Mop   pfet_01v8_lvt  150  0.5  30
    Mon   nfet_01v8_lvt  75   0.5  15
    Mfp   pfet_01v8_lvt  50   0.5  10
    Mfn   nfet_01v8_lvt  15   0.5  3
    Mdp1  pfet_01v8_lvt  5    0.5  1
    Mdp2  pfet_01v8_lvt  30   0.5  6
    Mps   nfet_01v8      10   1    1
    Mns   pfet_01v8_lvt  10   1    1
    Mdn2  nfet_01v8_lvt  10   0.5  2
    Mdn1  nfet_01v8_lvt  2.5  0.5  1
    Mip0  pfet_01v8_lvt  40   4    2
    Mip1  pfet_01v8_lvt  40   4    2
    Mip2  pfet_01v8_lvt  40   4    2
    Mip3  pfet_01v8_lvt  40   4    2
    Mip4  pfet_01v8_lvt  40   4    2
    Mip5  pfet_01v8_lvt  40   4    2
    Mic0  nfet_01v8      10   1    1
    Mic1  nfet_01v8      10   1    1
    Mic2  nfet_01v8      10   1    1
    Mic3  nfet_01v8      10   1    1
    Mic4  nfet_01v8      10   1    1
    Mic5  nfet_01v8      10   1    1
    Min0  nfet_01v8      10   1    1
    Min1  nfet_01v8      10   1    1
    Min2  nfet_01v8      10   1    1
    Min3  nfet_01v8      10   1    1
    Min4  nfet_01v8      10   1    1
    Min5  nfet_01v8      10   1    1
    Mc0   nfet_01v8      10   1    1
    Mb0   nfet_01v8      10   1    1
    Mc1   nfet_01v8      10   1    1
    Mb1   nfet_01v8      10   1    1
    Mp1   pfet_01v8_lvt  10   1    1
    Mc2   nfet_01v8      10   1    1
    Mb2   nfet_01v8      10   1    1
    Mp2   pfet_01v8_lvt  32   2    2
    Mc3   nfet_01v8      10   1    1
    Mb3   nfet_01v8      10   1    1
    Mp3   pfet_01v8_lvt  40   4    2
    Mgs0  pfet_01v8_lvt  10   1    1
    Mgs1  pfet_01v8_lvt  10   1    1
    Mgs2  pfet_01v8_lvt  10   1    1
    Mgs3  pfet_01v8_lvt  10   1    1
    Mgr   nfet_01v8_lvt  0.42 0.5  1
    Mgl   pfet_01v8_lvt  2    0.5  1
    Mgc   pfet_01v8_lvt  4    0.5  2
    Mgk   nfet_01v8      10   1    1
    Mgt   nfet_01v8      1    1    1
    Mgd   nfet_01v8_lvt  8    0.5  2
}

# res_high_po at W 1.41 and cap_mim_m3_1, from build/netlist
set rb_w 1.41
set rb_l 92.1
set rb_segments 5
set rc1_w 1.41
set rc1_l 1.15
set rc2_w 1.41
set rc2_l 0.51
set cc1_w 21
set cc1_l 21
set cc1_nx 1
set cc1_ny 4
set cc2_w 30
set cc2_l 30
set cc2_nx 1
set cc2_ny 2
set rfs_w 1.41
set rfs_l 0.51
set cfs_w 30
set cfs_l 30
set cfs_nx 1
set cfs_ny 2
set rbp_w 0.69
set rbp_l 7.3
set rbd_l 20
set rbd_segments 3
set rcp_w 0.69
set rcp_l 3

# spacing of the upper PMOS stack and floating-source wells from every gate
set well_gate_distance 2.5

# drawing rules
set spacing [dict create m1 0.14 m2 0.14 m3 0.3 m4 0.3]
set contact_pitch 0.29
set track_pitch 0.5
set track_width 0.32
set trunk_width 0.4
set supply_trunk_width 2.0
set trunk_space 0.4
set break_gap 1.0
set ring_gap 0.7
set group_gap 2.5

# the far column's tracks continue in fourth metal, which needs a wider pitch
set far_track_pitch 0.7

# largest distance from a diffusion to its guard ring, inside the 15 um of latch-up rule LU.3
set tap_distance 14.5

foreach {name model width length fingers} $device_table {
    set device($name) [dict create model $model W $width L $length fingers $fingers]
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# wires are kept per layer and net for the overlap check at the end
set wires {}

proc wire {layer net x1 y1 x2 y2} {
    global wires
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer $x1 $y1 $x2 $y2
    lappend wires [list $layer $net $x1 $y1 $x2 $y2]
}

proc via1 {net x y} {
    wire m1 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    wire m2 $net [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {net x y} {
    wire m2 $net [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    wire m3 $net [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {net x y} {
    wire m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    wire m4 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# first metal up to the fourth, for resistor ends and ring ties on the passive side
proc stack {net x y} {
    wire m1 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $net $x $y
    via2 $net $x $y
    via3 $net $x $y
}

# kit devices, one generated cell for each parameter set
set cell_of [dict create]
set half_height [dict create]
set instance_count 0

proc kit_cell {device parameters} {
    global cell_of half_height
    set key [list $device {*}$parameters]
    if {![dict exists $cell_of $key]} {
        set before [cellname list children railamp]
        box values 0 0 0 0
        magic::gencell sky130::$device scratch_instance {*}$parameters
        set made [lmap child [cellname list children railamp] {
            if {$child in $before} continue
            set child
        }]
        if {[llength $made] != 1} {error "no new cell from $device $parameters"}
        select cell scratch_instance
        dict set half_height $made [expr {[box height] * 0.005 / 2.0}]
        delete
        select clear
        dict set cell_of $key $made
    }
    return [dict get $cell_of $key]
}

# a transistor with its gate contact below only is centred on its outline, not on its diffusion
proc diffusion_offset {device width length} {
    global half_height
    set cell [kit_cell $device [list w $width l $length nf 1 m 1 guard 0 topc 0 botc 1]]
    return [expr {[dict get $half_height $cell] - 0.13 - $width / 2.0}]
}

proc place {device parameters x y} {
    global instance_count
    set cell [kit_cell $device $parameters]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    incr instance_count
    identify i$instance_count
    select clear
}

# in a row pattern a net names a diffusion column, {device gate} a finger and | a break
proc fingers {name} {
    global device
    return [dict get $device($name) fingers]
}

proc run {name gate count first second} {
    set tokens [list $first]
    for {set i 0} {$i < $count} {incr i} {
        lappend tokens [list $name $gate] [expr {$i % 2 ? $first : $second}]
    }
    return $tokens
}

proc chain {args} {
    set tokens [lindex $args 0]
    foreach part [lrange $args 1 end] {
        if {[lindex $tokens end] eq [lindex $part 0]} {
            set tokens [concat $tokens [lrange $part 1 end]]
        } else {
            set tokens [concat $tokens [list |] $part]
        }
    }
    return $tokens
}

proc is_finger {token} {
    return [expr {[llength $token] >= 2}]
}

# a dummy finger {dummy net L} has its gate and both ends on one net
proc finger_length {token} {
    global device
    lassign $token name gate length
    if {$name eq "dummy"} {return $length}
    return [dict get $device($name) L]
}

proc row_width_of {tokens} {
    global device
    foreach token $tokens {
        if {[is_finger $token] && [lindex $token 0] ne "dummy"} {
            set entry $device([lindex $token 0])
            set width [expr {double([dict get $entry W]) / [dict get $entry fingers]}]
            if {abs($width * 100 - round($width * 100)) > 1e-6} {
                error "[lindex $token 0]: W / fingers = $width um is off the 0.01 um grid"
            }
            return $width
        }
    }
    error "row without a device: $tokens"
}

proc row_model_of {tokens} {
    global device
    foreach token $tokens {
        if {[is_finger $token] && [lindex $token 0] ne "dummy"} {
            return [dict get $device([lindex $token 0]) model]
        }
    }
}

proc gate_to_contact {model} {
    if {[string match pfet* $model]} {return 0.32}
    return 0.275
}

# each half strip holds three top fingers and one bottom finger of the same width
set stage1_a [list out1d {M1pt inp} fb_p {M1pt inp} out1d {M1pt inp} fb_p {M1pb inp} tail \
    {M1nb inn} fb_n {M1nt inn} out1 {M1nt inn} fb_n {M1nt inn} out1]
set stage1_b [lreverse $stage1_a]
set stage1_end [list vss [list dummy vss [dict get $device(M1pt) L]] vss]

set load1_end [list vdd [list dummy vdd [dict get $device(M1ld) L]] vdd]
set load1 [chain $load1_end \
    [run M1ld out1d [expr {[fingers M1ld] / 2}] vdd out1d] [run M1lo out1d [fingers M1lo] vdd out1] \
    [run M1ld out1d [expr {[fingers M1ld] / 2}] vdd out1d] $load1_end]
set load2 [chain \
    [list vdd [list dummy vdd 1] vdd] \
    [run M2d x2 [expr {[fingers M2d] / 2}] vdd x2] [run M2o x2 [fingers M2o] vdd gp] \
    [run M2d x2 [expr {[fingers M2d] / 2}] vdd x2] \
    [list vdd [list dummy vdd 1] vdd]]
set pbias [list vncas {Mns vbp} vdd {Mgs0 vbp} gx {Mgs1 vbp} vdd]
lappend pbias {Mgs2 vbp} gx {Mgs3 vbp} vdd {Mp1 vbp} vbp

# the current sources of gp in two rows, each with a ring of its own for the latch-up tap distance,
# the first row ended by the two fingers of their diode Mp3 in place of the dummies of the second
proc gate_bias_row {left right} {
    set tokens $left
    for {set i 0} {$i < 6} {incr i 2} {
        lappend tokens [list Mip$i vbpl] gp [list Mip[expr {$i + 1}] vbpl] vdd
    }
    return [concat $tokens $right]
}
set gate_bias_a [gate_bias_row {vbpl {Mp3 vbpl} vdd} {{Mp3 vbpl} vbpl}]
set gate_bias_b [gate_bias_row {vdd {dummy vdd 4} vdd} {{dummy vdd 4} vdd}]

# split-node sources in ABBA pairs, and their diode
set sources [list vdd {dummy vdd 2} vdd {Msp vbs} out1d {Msp vbs} vdd {Msn vbs} out1 {Msn vbs} \
    vdd {Msn vbs} out1 {Msn vbs} vdd {Msp vbs} out1d {Msp vbs} vdd {dummy vdd 2} vdd]
set source_diode [list vbs {dummy vbs 2} vbs {Mp2 vbs} vdd {Msd vbs} vbd {Msd vbs} vdd {Mp2 vbs} vbs {dummy vbs 2} vbs]

set op_left [expr {[fingers Mop] / 4 * 2}]
set output_p [chain \
    [list vdd [list dummy vdd 0.5] vdd] \
    [run Mop gp $op_left vdd out] \
    [run Mdp1 pa [fingers Mdp1] vdd pa] \
    [run Mop gp [expr {[fingers Mop] - $op_left}] vdd out] \
    [list vdd [list dummy vdd 0.5] vdd]]

set on_left [expr {([fingers Mon] + 1) / 4 * 2}]
set output_n [chain \
    [list vss [list dummy vss 0.5] vss] \
    [run Mon gn $on_left vss out] \
    [run Mdn2 vncas [fingers Mdn2] na vncas] \
    [run Mfn vncas [fingers Mfn] gp gn] \
    [run Mon gn [expr {[fingers Mon] - $on_left}] out vss] \
    [list vss [list dummy vss 0.5] vss]]

# Mdn1 is too narrow for the 5 um diffusion and gets its own row, centred under Mdn2 at the same L and orientation
set diode_n [list vss {dummy vss 0.5} vss {Mdn1 na} na | vss {dummy vss 0.5} vss]

# the replica Mgr of the drive guard is narrower still, so it gets a row of the same kind, centred
# under the centroid of the Mon fingers to see the same gradient as Mon
set replica_n [list vss {dummy vss 0.5} vss {Mgr gx} gx | vss {dummy vss 0.5} vss]

# rest of the drive guard
set guard_p [list vdd {dummy vdd 0.5} vdd | gx {Mgl gy} gy | gn {Mgc gy} gs {Mgc gy} gn | vdd {dummy vdd 0.5} vdd]
set guard_pull [list vss {Mgd gs} gn {Mgd gs} vss]
set guard_sink [list vss {Mgt vbn} gs]

# the two isolated wells hold the same number of two-finger units
proc unit_row {name gate bulk drain units real} {
    set tokens [list $bulk]
    for {set u 0} {$u < $units} {incr u} {
        lappend tokens [list dummy $bulk 0.5] $bulk
        if {$u < $real} {
            lappend tokens [list $name $gate] $drain [list $name $gate] $bulk
        } else {
            lappend tokens [list dummy $bulk 0.5] $bulk [list dummy $bulk 0.5] $bulk
        }
        lappend tokens [list dummy $bulk 0.5] $bulk
    }
    return $tokens
}
foreach name {Mfp Mdp2} {
    if {[fingers $name] % 2} {error "$name needs an even finger count"}
}
set units [expr {max([fingers Mfp], [fingers Mdp2]) / 2}]
set floating_p [unit_row Mfp vpcas gp gn $units [expr {[fingers Mfp] / 2}]]
set upper_p [unit_row Mdp2 vpcas pa vpcas $units [expr {[fingers Mdp2] / 2}]]

set tail2 [list tail2 {M2t0 vbn} vss {M2t1 vbn} tail2 {M2t2 vbn} vss {M2t3 vbn} tail2 {M2t4 vbn} vss {M2t5 vbn} tail2]
set pair2 [chain \
    [list vss [list dummy vss 0.5] vss] \
    [run M2a out1d [expr {[fingers M2a] / 2}] tail2 x2] [run M2b out1 [fingers M2b] tail2 gp] \
    [run M2a out1d [expr {[fingers M2a] / 2}] tail2 x2] \
    [list vss [list dummy vss 0.5] vss]]
set tail1 [list tail {M1t0 vbn} vss {M1t1 vbn} tail {M1t2 vbn} vss | nbd {Mbd vbd} vbd]

# the degenerated sinks keep their ABBA order, each pair of fingers on a diffusion of its own source
set bleed1 [list nbp {dummy nbp 1} nbp {Mbp vbd} fb_p {Mbp vbd} nbp | nbn {Mbn vbd} fb_n {Mbn vbd} \
    nbn {Mbn vbd} fb_n {Mbn vbd} nbn | nbp {Mbp vbd} fb_p {Mbp vbd} nbp {dummy nbp 1} nbp]
set bias_n [list vbn {Mc0 ibias} nc0 {Mb0 vbn} vss {Mb1 vbn} nc1 {Mc1 ibias} vbp | vss {Mb2 vbn} nc2 {Mc2 ibias} vbs \
    | vbpl {Mc3 ibias} nc3 {Mb3 vbn} vss]
set sink_n [list vpcas {Mps vbn} vss]
for {set i 0} {$i < 6} {incr i 2} {
    set j [expr {$i + 1}]
    lappend sink_n [list Min$i vbn] nin$i [list Mic$i ibias] gn [list Mic$j ibias] nin$j [list Min$j vbn] vss
}
lappend sink_n {Mgk vbn} gy

# groups from the top down in two columns on the right of the channel, as name, column (near or far),
# ring net, well (none, ring or gates), rows and row placement (left, centre, or align followed by
# {ROW DEVICE REFERENCE} items, each putting DEVICE under the first row's REFERENCE)
set groups [list \
    [list loads near vdd ring [list $load1 $load2 $pbias] left] \
    [list sources near vdd ring [list $sources $source_diode] left] \
    [list output_p near vdd ring [list $output_p $guard_p] left] \
    [list floating_p near gp gates [list $floating_p] left] \
    [list upper_p near pa gates [list $upper_p] left] \
    [list bias_n near vss none [list $bias_n $sink_n $guard_sink] left] \
    [list gate_bias_a far vdd ring [list $gate_bias_a] left] \
    [list gate_bias_b far vdd ring [list $gate_bias_b] left] \
    [list output_n far vss none [list $output_n $replica_n $diode_n $guard_pull] {align {1 Mgr Mon} {2 Mdn1 Mdn2}}] \
    [list stage2 far vss none [list $pair2 $tail2] left] \
    [list stage1 far vss none [list [chain $stage1_end $stage1_a $stage1_b $stage1_end] \
        [chain $stage1_end $stage1_b $stage1_a $stage1_end] $tail1 $bleed1] centre] \
]

# nets that reach more than one terminal get a trunk
set ports {vdd vss inp inn out ibias}
set uses [dict create]
foreach group $groups {
    lassign $group name side ring_net mode rows
    dict incr uses $ring_net 2
    foreach tokens $rows {
        foreach token $tokens {
            if {$token eq "|"} continue
            if {[is_finger $token]} {
                dict incr uses [lindex $token 1]
            } else {
                dict incr uses $token
            }
        }
    }
}
foreach net {ibias vbn out gp gn fb_p fb_n vss nbp nbn nbd ncp ncp vdd} {dict incr uses $net}
proc routed {net} {
    global uses ports
    if {[lsearch -exact $ports $net] >= 0} {return 1}
    return [expr {[dict exists $uses $net] && [dict get $uses $net] > 1}]
}

# the gate capacitor of the supply branch sits in the passive column below the bias resistor
set supply_branch [list vdd {Mcp ncp} vdd]

# check every device against its drawn fingers
set drawn [dict create]
foreach group [concat $groups [list [list supply_branch passive vdd ring [list $supply_branch]]]] {
    foreach tokens [lindex $group 4] {
        set width [row_width_of $tokens]
        set model [row_model_of $tokens]
        foreach token $tokens {
            if {[is_finger $token] && [lindex $token 0] ne "dummy"} {
                set name [lindex $token 0]
                if {[dict get $device($name) model] ne $model} {error "$name is not $model like the rest of its row"}
                if {![dict exists $drawn $name]} {dict set drawn $name 0}
                dict set drawn $name [expr {[dict get $drawn $name] + $width}]
            }
        }
    }
}
foreach name [array names device] {
    set want [dict get $device($name) W]
    if {![dict exists $drawn $name]} {error "$name is not drawn"}
    if {abs([dict get $drawn $name] - $want) > 1e-6} {
        error "$name is drawn at W [dict get $drawn $name], the netlist has W $want"
    }
}

load railamp
snap internal
box values 0 0 0 0

# channel of vertical third-metal trunks, one for each routed net
# the nets of the passives come first, so that their links from the left cross no other trunk
set passive_nets {nbp nbn nbd ncp fb_p vss ibias vbn out gp fb_n gn}
set trunk_nets {}
foreach net [lsort [dict keys $uses]] {
    if {[routed $net] && $net ni $ports && $net ni $passive_nets} {lappend trunk_nets $net}
}
set trunk_nets [concat $passive_nets {inp inn} $trunk_nets vdd]
set x 0
foreach net $trunk_nets {
    set width [expr {$net in {vdd vss} ? $supply_trunk_width : $trunk_width}]
    set trunk_x($net) [expr {$x + $width / 2.0}]
    set trunk_w($net) $width
    set trunk_y($net) {}
    set x [expr {$x + $width + $trunk_space}]
}
set channel_right $x
set column_left [expr {$channel_right + 2.0}]

# a far group's tracks rise at lift_x and cross the near column in fourth metal, and a row on the
# passive side takes the passive links' jog to its trunks
set lift_x {}
set passive_row 0

proc track_to_trunk {net y x_end} {
    global trunk_x trunk_y track_width lift_x
    set half [expr {$track_width / 2.0}]
    if {$lift_x eq ""} {
        set side [expr {$x_end > $trunk_x($net) ? 1 : -1}]
        wire m2 $net [expr {$trunk_x($net) - 0.2 * $side}] [expr {$y - $half}] $x_end [expr {$y + $half}]
        via2 $net $trunk_x($net) $y
        lappend trunk_y($net) $y
        return
    }
    wire m2 $net [expr {$lift_x - 0.2}] [expr {$y - $half}] $x_end [expr {$y + $half}]
    via2 $net $lift_x $y
    wire m3 $net [expr {$lift_x - 0.37}] [expr {$y - 0.17}] [expr {$lift_x + 0.37}] [expr {$y + 0.17}]
    rect via3 [expr {$lift_x - 0.16}] [expr {$y - 0.16}] [expr {$lift_x + 0.16}] [expr {$y + 0.16}]
    link_to_trunk $net [expr {$lift_x + 0.2}] $y
}

proc link_to_trunk {net x y} {
    global trunk_x trunk_y
    wire m4 $net $x [expr {$y - 0.2}] [expr {$trunk_x($net) + 0.2}] [expr {$y + 0.2}]
    via3 $net $trunk_x($net) $y
    lappend trunk_y($net) $y
}

# kit guard ring, measured between contact centres, with first metal along one side
proc guard {x1 y1 x2 y2 type side} {
    if {$type eq "p"} {
        set parameters [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    } else {
        set parameters [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    }
    dict set parameters full_metal 1
    dict set parameters via$side 100
    set parameters [dict merge $sky130::ruleset $parameters]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    box values [grid $cx]um [grid $cy]um [grid $cx]um [grid $cy]um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
}

# draw one row of fingers whose first column sits at x0 and whose diffusion is centred on yc
proc draw_row {tokens x0 yc sd_tracks gate_tracks} {
    global contact_pitch break_gap trunk_x passive_row
    set width [row_width_of $tokens]
    set model [row_model_of $tokens]
    set kit sky130_fd_pr__$model
    set top [expr {$yc + $width / 2.0}]
    set pad [expr {$yc - $width / 2.0 - [gate_to_contact $model]}]
    set x $x0
    set columns {}
    set gates {}
    set reach [dict create]
    foreach token $tokens {
        if {$token eq "|"} {
            set x [expr {$x + $break_gap}]
        } elseif {[is_finger $token]} {
            set length [finger_length $token]
            set centre [expr {$x + $length / 2.0 + $contact_pitch / 2.0}]
            set offset [diffusion_offset $kit $width $length]
            place $kit [list w $width l $length nf 1 m 1 guard 0 topc 0 botc 1] $centre [expr {$yc - $offset}]
            lappend gates [list $centre [lindex $token 1] $length]
            set x [expr {$x + $length + $contact_pitch}]
        } else {
            if {[llength $columns] == 0 || [lindex $columns end 0] != $x} {
                lappend columns [list $x $token]
            }
        }
    }
    foreach column $columns {
        lassign $column cx net
        if {![routed $net]} continue
        set ty [dict get $sd_tracks $net]
        wire m1 $net [expr {$cx - 0.13}] [expr {$top - 0.3}] [expr {$cx + 0.13}] [expr {$ty + 0.16}]
        via1 $net $cx $ty
        extend reach $net,$ty $cx
    }
    foreach gate $gates {
        lassign $gate gx net length
        set ty [dict get $gate_tracks $net]
        wire m1 $net [expr {$gx - 0.13}] [expr {$ty - 0.16}] [expr {$gx + 0.13}] $pad
        via1 $net $gx $ty
        extend reach $net,$ty $gx
    }
    dict for {key x_end} $reach {
        lassign [split $key ,] net ty
        if {$passive_row} {
            passive_route $net [expr {$x_end - 0.2}] $ty
        } else {
            track_to_trunk $net $ty [expr {$x_end + ($x_end > $trunk_x($net) ? 0.2 : -0.2)}]
        }
    }
    return [list $columns $gates $top $pad]
}

# a track runs from its trunk to the column farthest from it
proc extend {name key x} {
    global trunk_x
    upvar $name reach
    set net [lindex [split $key ,] 0]
    if {![dict exists $reach $key] || abs($x - $trunk_x($net)) > abs([dict get $reach $key] - $trunk_x($net))} {
        dict set reach $key $x
    }
}

proc row_nets {tokens} {
    set sd {}
    set gate {}
    foreach token $tokens {
        if {$token eq "|"} continue
        if {[is_finger $token]} {
            set net [lindex $token 1]
            if {[lsearch -exact $gate $net] < 0} {lappend gate $net}
        } elseif {[routed $token] && [lsearch -exact $sd $token] < 0} {
            lappend sd $token
        }
    }
    return [list $sd $gate]
}

proc finger_centre {tokens name} {
    global contact_pitch break_gap
    set x 0
    set sum 0.0
    set count 0
    foreach token $tokens {
        if {$token eq "|"} {
            set x [expr {$x + $break_gap}]
        } elseif {[is_finger $token]} {
            set length [finger_length $token]
            if {[lindex $token 0] eq $name} {
                set sum [expr {$sum + $x + ($length + $contact_pitch) / 2.0}]
                incr count
            }
            set x [expr {$x + $length + $contact_pitch}]
        }
    }
    if {$count == 0} {error "$name is not in row $tokens"}
    return [expr {$sum / $count}]
}

proc row_span {tokens} {
    global contact_pitch break_gap
    set x 0
    foreach token $tokens {
        if {$token eq "|"} {
            set x [expr {$x + $break_gap}]
        } elseif {[is_finger $token]} {
            set x [expr {$x + [finger_length $token] + $contact_pitch}]
        }
    }
    return $x
}

# place the groups
set y_cursor(near) 0.0
set y_cursor(far) 0.0
set near_right $column_left
set well_checks {}
set farthest_tap 0.0
foreach group $groups {
    lassign $group name side ring_net mode rows placement
    set pitch $track_pitch
    set left_edge $column_left
    set lift_x {}
    if {$side eq "far"} {
        set pitch $far_track_pitch
        set left_edge [expr {$near_right + 1.5}]
        set lift_x [expr {$left_edge + 0.4}]
    }
    set spans [lmap tokens $rows {row_span $tokens}]
    set widest [tcl::mathfunc::max {*}$spans]
    set shifts [lmap tokens $rows {expr {0.0}}]
    if {$placement eq "centre"} {
        set shifts [lmap span $spans {grid [expr {($widest - $span) / 2.0}]}]
    } elseif {[lindex $placement 0] eq "align"} {
        foreach item [lrange $placement 1 end] {
            lassign $item row device_name reference
            lset shifts $row [grid [expr {[finger_centre [lindex $rows 0] $reference] \
                - [finger_centre [lindex $rows $row] $device_name]}]]
        }
    }
    set ring_type [expr {$mode eq "none" ? "p" : "n"}]
    set x0 [expr {$left_edge + ($mode eq "gates" ? $well_gate_distance + 0.5 : 2.0)}]
    set first_top {}
    set last_pad {}
    set span 0
    set row_results {}
    set diffusions {}
    set y $y_cursor($side)
    foreach tokens $rows shift $shifts {
        if {$shift < 0} {error "$name: a row would start left of the group"}
        lassign [row_nets $tokens] sd_nets gate_nets
        set width [row_width_of $tokens]
        set model [row_model_of $tokens]
        set sd_tracks [dict create]
        set gate_tracks [dict create]
        set n_sd [llength $sd_nets]
        set top [expr {$y - 0.6 - ($n_sd - 1) * $pitch - 0.6}]
        if {$first_top eq "" && $mode eq "gates"} {
            set top [expr {min($top, $y - $well_gate_distance - 0.3)}]
        }
        set k 0
        foreach net $sd_nets {
            dict set sd_tracks $net [expr {$top + 0.6 + ($n_sd - 1 - $k) * $pitch}]
            incr k
        }
        set yc [expr {$top - $width / 2.0}]
        set pad [expr {$yc - $width / 2.0 - [gate_to_contact $model]}]
        set k 0
        foreach net $gate_nets {
            dict set gate_tracks $net [expr {$pad - 0.6 - $k * $pitch}]
            incr k
        }
        lappend row_results [draw_row $tokens [expr {$x0 + $shift}] $yc $sd_tracks $gate_tracks]
        lappend diffusions [list [expr {$x0 + $shift - 0.2}] [expr {$top - $width}] \
            [expr {$x0 + $shift + [row_span $tokens] + 0.2}] $top]
        if {$first_top eq ""} {set first_top $top}
        set last_pad $pad
        set span [expr {max($span, $shift + [row_span $tokens])}]
        set y [expr {$pad - 0.6 - ([llength $gate_nets] - 1) * $pitch - 0.7}]
    }

    # ring and well
    set ring_x1 [expr {$x0 - 0.145 - $ring_gap}]
    set ring_x2 [expr {$x0 + $span + 0.145 + $ring_gap}]
    set ring_y2 [expr {$first_top + $ring_gap}]
    set ring_y1 [expr {$last_pad - 0.165 - $ring_gap}]
    set ring_x1 [expr {round($ring_x1 * 100) / 100.0}]
    set ring_x2 [expr {round($ring_x2 * 100) / 100.0}]
    set ring_y1 [expr {round($ring_y1 * 100) / 100.0}]
    set ring_y2 [expr {round($ring_y2 * 100) / 100.0}]
    guard $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_type gl
    foreach box $diffusions {
        lassign $box dx1 dy1 dx2 dy2
        set cx [expr {min(max(($ring_x1 + $ring_x2) / 2.0, $dx1), $dx2)}]
        set cy [expr {min(max(($ring_y1 + $ring_y2) / 2.0, $dy1), $dy2)}]
        set distance [expr {min($cx - $ring_x1, $ring_x2 - $cx, $cy - $ring_y1, $ring_y2 - $cy)}]
        if {$distance > $tap_distance} {
            error [format "%s: diffusion %.2f um from its ring, %.1f um allowed" $name $distance $tap_distance]
        }
        set farthest_tap [expr {max($farthest_tap, $distance)}]
    }
    set tie_y [expr {$first_top - 1.0}]
    wire m1 $ring_net [expr {$ring_x1 - 0.13}] [expr {$tie_y - 0.2}] [expr {$ring_x1 + 0.13}] [expr {$tie_y + 0.2}]
    via1 $ring_net $ring_x1 $tie_y
    track_to_trunk $ring_net $tie_y [expr {$ring_x1 + 0.2}]
    set bottom [expr {min($y, $ring_y1 - 0.3)}]
    set right [expr {$ring_x2 + 0.3}]
    if {$mode eq "ring"} {
        rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
        set bottom [expr {min($bottom, $ring_y1 - 0.4)}]
        set right [expr {$ring_x2 + 0.4}]
    } elseif {$mode eq "gates"} {
        lassign [lindex $row_results 0] columns gates diffusion_top pad
        set width [row_width_of [lindex $rows 0]]
        set first_gate [lindex $gates 0]
        set last_gate [lindex $gates end]
        set well_x1 [expr {[lindex $first_gate 0] - [lindex $first_gate 2] / 2.0 - $well_gate_distance}]
        set well_x2 [expr {[lindex $last_gate 0] + [lindex $last_gate 2] / 2.0 + $well_gate_distance}]
        set well_y2 [expr {$diffusion_top + $well_gate_distance}]
        set well_y1 [expr {$diffusion_top - $width - $well_gate_distance}]
        rect nwell $well_x1 $well_y1 $well_x2 $well_y2
        foreach edge [list [expr {$ring_x1 - 0.085 - $well_x1}] [expr {$well_x2 - $ring_x2 - 0.085}] \
                [expr {$well_y2 - $ring_y2 - 0.085}] [expr {$ring_y1 - 0.085 - $well_y1}]] {
            if {$edge < 0.18} {error "$name: guard ring is $edge um inside its well, 0.18 um needed"}
        }
        set distances {}
        foreach gate $gates {
            lassign $gate gx net length
            if {$net ne "vpcas"} continue
            lappend distances [grid [expr {min($gx - $length / 2.0 - $well_x1, $well_x2 - $gx - $length / 2.0, \
                $well_y2 - $diffusion_top, $diffusion_top - $width - $well_y1)}]]
        }
        lappend well_checks [list $name [grid [expr {$well_x2 - $well_x1}]] [grid [expr {$well_y2 - $well_y1}]] $distances]
        set bottom [expr {min($bottom, $well_y1)}]
        set right [expr {max($right, $well_x2)}]
    }
    set group_box($name) [list $ring_x1 $bottom $right $y_cursor($side)]
    set y_cursor($side) [expr {$bottom - $group_gap}]
    if {$side eq "near"} {set near_right [expr {max($near_right, $right)}]}
}
set lift_x {}
set column_bottom [expr {min($y_cursor(near), $y_cursor(far))}]

# isolated wells must be alike
lassign [lindex $well_checks 0] name_a width_a height_a distances_a
lassign [lindex $well_checks 1] name_b width_b height_b distances_b
if {$width_a != $width_b || $height_a != $height_b} {
    error "wells of $name_a ($width_a x $height_a) and $name_b ($width_b x $height_b) differ"
}
foreach distance [concat $distances_a $distances_b] {
    if {$distance != [lindex $distances_a 0]} {
        error "gate to well edge distances differ: $name_a $distances_a, $name_b $distances_b"
    }
    if {$distance < 2.0 || $distance > 3.0} {error "gate to well edge distance $distance um is outside 2 um to 3 um"}
}
puts "well check: $name_a and $name_b wells $width_a x $height_a um, every gate [lindex $distances_a 0] um from the edge"
puts [format "tap check: every diffusion within %.2f um of its ring" $farthest_tap]

# passives on the left of the channel in two columns, the outer one linked to the trunks in second
# metal under the capacitors of the inner one, whose top plates take the fourth
set passive_layer m4

proc passive_link {net x y} {
    global passive_layer
    if {$passive_layer eq "m4"} {
        stack $net $x $y
    } else {
        wire m1 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via1 $net $x $y
    }
    passive_route $net $x $y
}

# free of other nets on a layer
proc clear {layer net x1 y1 x2 y2} {
    global wires spacing
    set space [dict get $spacing $layer]
    foreach shape $wires {
        lassign $shape shape_layer other u1 v1 u2 v2
        if {$shape_layer ne $layer || $other eq $net} continue
        if {$u1 < $x2 + $space - 1e-6 && $u2 > $x1 - $space + 1e-6 && \
                $v1 < $y2 + $space - 1e-6 && $v2 > $y1 - $space + 1e-6} {
            return 0
        }
    }
    return 1
}

# a passive link runs to a jog beside the channel and on to its trunk at the nearest height
# where it keeps its spacing from the tracks of the device columns
proc passive_route {net x y} {
    global passive_layer passive_right trunk_x trunk_y
    set layer $passive_layer
    set half [expr {$layer eq "m4" ? 0.2 : 0.16}]
    set pad [expr {$layer eq "m4" ? 0.25 : 0.185}]
    set xj [expr {$passive_right + 1.0}]
    for {set step 0} {$step <= 80} {incr step} {
        set dy [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
        set yj [expr {$y + $dy}]
        set y1 [expr {min($y, $yj)}]
        set y2 [expr {max($y, $yj)}]
        if {[clear $layer $net [expr {$xj - $half}] [expr {$y1 - $half}] [expr {$xj + $half}] [expr {$y2 + $half}]] && \
                [clear $layer $net $xj [expr {$yj - $half}] [expr {$trunk_x($net) + $pad}] [expr {$yj + $half}]]} {
            wire $layer $net $x [expr {$y - $half}] [expr {$xj + $half}] [expr {$y + $half}]
            wire $layer $net [expr {$xj - $half}] [expr {$y1 - $half}] [expr {$xj + $half}] [expr {$y2 + $half}]
            wire $layer $net $xj [expr {$yj - $half}] $trunk_x($net) [expr {$yj + $half}]
            if {$layer eq "m4"} {via3 $net $trunk_x($net) $yj} else {via2 $net $trunk_x($net) $yj}
            lappend trunk_y($net) $yj
            return
        }
    }
    error "no free height for the $net link near y $y"
}

proc resistor_ends {length} {
    set body [expr {($length - 0.16) / 2.0}]
    return [list [expr {$body + 1.08}] [expr {$body + 2.16}]]
}

proc resistor_group {segments width length x_right y_top} {
    lassign [resistor_ends $length] end_offset half_height
    set pitch 3.0
    set ring_x2 [expr {round(($x_right - 0.5) * 100) / 100.0}]
    set x_last [expr {$ring_x2 - 1.2 - 0.705}]
    set ring_y2 [expr {round(($y_top - 0.5) * 100) / 100.0}]
    set yc [expr {$ring_y2 - 1.2 - $half_height}]
    set ends {}
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$x_last - ($segments - 1 - $k) * $pitch}]
        place sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]] \
            [list w $width l $length nx 1 guard 0] $x $yc
        lappend ends [list $x [expr {$yc - $end_offset}] [expr {$yc + $end_offset}]]
    }
    set ring_x1 [expr {round(([lindex $ends 0 0] - 0.705 - 1.2) * 100) / 100.0}]
    set ring_y1 [expr {round(($yc - $half_height - 1.2) * 100) / 100.0}]
    guard $ring_x1 $ring_y1 $ring_x2 $ring_y2 p gr
    passive_link vss $ring_x2 $yc
    return [list $ends [list $ring_x1 $ring_y1 $ring_x2 $ring_y2]]
}

# origin of a cap_mim_m3_1 array cell is its centre, with every unit shifted 0.73 um left of the pitch grid
proc capacitor {width length nx ny x y bottom_net top_net} {
    place sky130_fd_pr__cap_mim_m3_1 [list w $width l $length nx $nx ny $ny] $x $y
    set pitch_x [expr {$width + 3.06}]
    set pitch_y [expr {$length + 1.6}]
    set half_x [expr {$nx * $pitch_x / 2.0 - 0.6}]
    set half_y [expr {$ny * $pitch_y / 2.0 - 0.6}]
    wire m3 $bottom_net [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    set strap_y [expr {$y + $half_y + 1.5}]
    set centres {}
    for {set i 0} {$i < $nx} {incr i} {
        set ux [expr {$x - 0.73 + ($i - ($nx - 1) / 2.0) * $pitch_x}]
        set uy [expr {$y + ($ny - 1) / 2.0 * $pitch_y}]
        wire m4 $top_net [expr {$ux - 0.3}] $uy [expr {$ux + 0.3}] [expr {$strap_y + 0.3}]
        lappend centres $ux
    }
    wire m4 $top_net [expr {[lindex $centres 0] - 0.3}] [expr {$strap_y - 0.3}] [expr {[lindex $centres end] + 0.3}] [expr {$strap_y + 0.3}]
    return [list [lindex $centres end] $strap_y [expr {$x - $half_x}] [expr {$y - $half_y - 0.6}]]
}

proc cap_size {width length nx ny} {
    return [list [expr {$nx * ($width + 3.06) / 2.0 - 0.6}] [expr {$ny * ($length + 1.6) / 2.0 - 0.6}]]
}

# bottom plate tongue on the channel side
proc plate_to_trunk {net x_edge y_bottom} {
    global passive_layer
    set tongue_y [expr {$y_bottom + 1.5}]
    set x [expr {$x_edge + 1.0}]
    wire m3 $net [expr {$x_edge - 0.5}] [expr {$tongue_y - 0.5}] [expr {$x_edge + 1.5}] [expr {$tongue_y + 0.5}]
    if {$passive_layer eq "m4"} {via3 $net $x $tongue_y} else {via2 $net $x $tongue_y}
    passive_route $net $x $tongue_y
}

# compensation branch: series resistor above its capacitor, lower end on the top plate strap
proc compensation {rc cc top_net far_net bottom_net x_right y_top} {
    global ${rc}_w ${rc}_l ${cc}_w ${cc}_l ${cc}_nx ${cc}_ny
    set cap_w [set ${cc}_w]
    set cap_l [set ${cc}_l]
    set nx [set ${cc}_nx]
    set ny [set ${cc}_ny]
    lassign [cap_size $cap_w $cap_l $nx $ny] half_x half_y
    set cap_x [expr {$x_right - 3.0 - $half_x}]
    set unit_right [expr {$cap_x - 0.73 + ($nx - 1) / 2.0 * ($cap_w + 3.06)}]
    lassign [resistor_group 1 [set ${rc}_w] [set ${rc}_l] [expr {$unit_right + 3.0}] $y_top] ends ring
    lassign [lindex $ends 0] rx ry_low ry_high
    passive_link $far_net $rx $ry_high
    stack $top_net $rx $ry_low
    set cap_y [expr {[lindex $ring 1] - 1.5 - 2.1 - $half_y}]
    lassign [capacitor $cap_w $cap_l $nx $ny $cap_x $cap_y $bottom_net $top_net] strap_x strap_y left bottom
    plate_to_trunk $bottom_net [expr {$cap_x + $half_x}] [expr {$cap_y - $half_y}]
    wire m4 $top_net [expr {$rx - 0.3}] [expr {$strap_y - 0.3}] [expr {$rx + 0.3}] $ry_low
    wire m4 $top_net [expr {min($rx, $strap_x) - 0.3}] [expr {$strap_y - 0.3}] [expr {max($rx, $strap_x) + 0.3}] [expr {$strap_y + 0.3}]
    return [list [expr {min($left, [lindex $ring 0])}] $bottom [lindex $ring 1]]
}

# inner column: Rc2 and Cc2, then the bypass of the floating source with gp on its top plate
set passive_right -2.0
lassign [compensation rc2 cc2 n2 gp fb_n $passive_right 0.0] inner_left bottom rc2_bottom
lassign [cap_size $cfs_w $cfs_l $cfs_nx $cfs_ny] half_x half_y
set cap_x [expr {$passive_right - 3.0 - $half_x}]
set cap_y [expr {$bottom - $group_gap - 2.1 - $half_y}]
lassign [capacitor $cfs_w $cfs_l $cfs_nx $cfs_ny $cap_x $cap_y nfs gp] strap_x strap_y left bottom
passive_route gp $strap_x $strap_y
lassign [resistor_group 1 $rfs_w $rfs_l [expr {$passive_right - 2.0}] [expr {$bottom - 1.0}]] ends ring
lassign [lindex $ends 0] rx ry_low ry_high
wire m1 nfs [expr {$rx - 0.2}] [expr {$ry_high - 0.2}] [expr {$rx + 0.2}] [expr {$ry_high + 0.2}]
via1 nfs $rx $ry_high
via2 nfs $rx $ry_high
set nfs_x $rx
set nfs_y [expr {($ry_high + $cap_y - $half_y) / 2.0}]
wire m3 nfs [expr {$rx - 0.25}] [expr {$ry_high - 0.25}] [expr {$rx + 0.25}] [expr {$cap_y - $half_y + 1.0}]
passive_link gn $rx $ry_low
set inner_left [expr {min($inner_left, $left)}]
set passive_bottom [lindex $ring 1]

# sink resistors and Rcp in one row with their bottom contacts in line, Rbd as segments in series
proc resistor_row {lengths width x_left y_bottom} {
    set pitch 2.3
    set x [expr {$x_left + 1.2 + $width / 2.0}]
    set segments {}
    set top -1e9
    foreach length $lengths {
        lassign [resistor_ends $length] end_offset half_height
        set yc [expr {$y_bottom + 1.2 + $half_height}]
        place sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]] \
            [list w $width l $length nx 1 guard 0] $x $yc
        lappend segments [list $x [expr {$yc - $end_offset}] [expr {$yc + $end_offset}]]
        set top [expr {max($top, $yc + $half_height)}]
        set x [expr {$x + $pitch}]
    }
    set ring [list [expr {round($x_left * 100) / 100.0}] [expr {round($y_bottom * 100) / 100.0}] \
        [expr {round(($x - $pitch + $width / 2.0 + 1.2) * 100) / 100.0}] [expr {round(($top + 1.2) * 100) / 100.0}]]
    guard {*}$ring p gl
    return [list $segments $ring]
}

# a link that leaves a resistor end along the body to a height of its own, so that links do not share a jog
proc resistor_link {net x y_end y_link} {
    wire m1 $net [expr {$x - 0.2}] [expr {min($y_end, $y_link) - 0.2}] [expr {$x + 0.2}] [expr {max($y_end, $y_link) + 0.2}]
    passive_link $net $x $y_link
}

set rbd_segment [expr {$rbd_l / double($rbd_segments)}]
set lengths [concat [list $rbp_l $rbp_l] [lrepeat $rbd_segments $rbd_segment] [list $rcp_l]]
lassign [resistor_row $lengths $rbp_w [expr {$inner_left + 1.0}] [expr {$passive_bottom - $group_gap - 14.0}]] \
    segments ring
lassign [lindex $segments 0] rbp_x low_y rbp_top
lassign [lindex $segments 1] rbn_x - rbn_top
lassign [lindex $segments end] rcp_x rcp_low rcp_top

# the vss ends and the ring on one strap
lassign [lindex $segments 2] rbd_x
wire m1 vss [expr {[lindex $ring 0] - 0.2}] [expr {$low_y - 0.3}] [expr {$rbd_x + 0.3}] [expr {$low_y + 0.3}]
passive_link vss [expr {($rbp_x + $rbn_x) / 2.0}] $low_y

# Rbd joined alternately at the top and the bottom
set chain [lrange $segments 2 end-1]
for {set k 0} {$k < $rbd_segments - 1} {incr k} {
    lassign [lindex $chain $k] x1 low1 high1
    lassign [lindex $chain [expr {$k + 1}]] x2 low2 high2
    set y [expr {$k % 2 ? $low1 : $high1}]
    wire m1 rbd$k [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
}
lassign [lindex $chain end] rbd_x rbd_low rbd_high
set rbd_end [expr {$rbd_segments % 2 ? $rbd_high : $rbd_low}]

resistor_link nbp $rbp_x $rbp_top $rbp_top
resistor_link nbn $rbn_x $rbn_top [expr {$rbp_top - 1.5}]
resistor_link nbd $rbd_x $rbd_end [expr {$rbp_top - 3.0}]
resistor_link fb_p $rcp_x $rcp_top [expr {$rcp_top - 0.7}]
resistor_link ncp $rcp_x $rcp_low [expr {$rcp_low + 1.5}]
set passive_bottom [lindex $ring 1]

# outer column from below Rc2, so that its links pass under capacitors only: Rc1 and Cc1, then the
# bias resistor in series segments joined alternately at the top and the bottom
set passive_layer m2
set outer_right [expr {$inner_left - 1.0}]
lassign [compensation rc1 cc1 n1 out fb_p $outer_right $rc2_bottom] passive_left bottom
lassign [resistor_group $rb_segments $rb_w [expr {$rb_l / $rb_segments}] $outer_right [expr {$bottom - $group_gap}]] ends ring
for {set k 0} {$k < $rb_segments - 1} {incr k} {
    lassign [lindex $ends $k] x1 low1 high1
    lassign [lindex $ends [expr {$k + 1}]] x2 low2 high2
    set y [expr {$k % 2 ? $low1 : $high1}]
    wire m1 rb$k [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
}
lassign [lindex $ends 0] x low high
passive_link ibias $x $low
lassign [lindex $ends end] x low high
set y [expr {$rb_segments % 2 ? $high : $low}]
passive_link vbn $x $y
set passive_left [expr {min($passive_left, [lindex $ring 0])}]
set passive_bottom [expr {min($passive_bottom, [lindex $ring 1])}]

# Mcp below the bias resistor in an n-well ring of its own, its tracks east to the trunks in second metal
set mcp_right [expr {$outer_right - 0.4}]
set span [row_span $supply_branch]
set width [row_width_of $supply_branch]
set x0 [expr {$mcp_right - $ring_gap - 0.145 - $span}]
set top [expr {[lindex $ring 1] - $group_gap - 0.4 - $ring_gap}]
set yc [expr {$top - $width / 2.0}]
set pad [expr {$yc - $width / 2.0 - [gate_to_contact pfet_01v8_lvt]}]
set passive_row 1
draw_row $supply_branch $x0 $yc [dict create vdd [expr {$top + 0.6}]] [dict create ncp [expr {$pad - 0.6}]]
set passive_row 0
set ring_x1 [expr {round(($x0 - 0.145 - $ring_gap) * 100) / 100.0}]
set ring_x2 [expr {round(($x0 + $span + 0.145 + $ring_gap) * 100) / 100.0}]
set ring_y2 [expr {round(($top + $ring_gap) * 100) / 100.0}]
set ring_y1 [expr {round(($pad - 0.165 - $ring_gap) * 100) / 100.0}]
guard $ring_x1 $ring_y1 $ring_x2 $ring_y2 n gr
rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
set tie_y [expr {$top - 1.0}]
wire m1 vdd [expr {$ring_x2 - 0.13}] [expr {$tie_y - 0.2}] [expr {$ring_x2 + 0.13}] [expr {$tie_y + 0.2}]
via1 vdd $ring_x2 $tie_y
passive_route vdd [expr {$ring_x2 - 0.2}] $tie_y
set passive_left [expr {min($passive_left, $ring_x1 - 0.4)}]
set passive_bottom [expr {min($passive_bottom, $ring_y1 - 0.4)}]

# trunks, with the ports run up to the top edge
set y_top 1.0
foreach net $trunk_nets {
    set ys $trunk_y($net)
    if {[llength $ys] == 0} {error "trunk $net has no connection"}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {[lsearch -exact $ports $net] >= 0} {set y2 $y_top}
    set half [expr {$trunk_w($net) / 2.0}]
    wire m3 $net [expr {$trunk_x($net) - $half}] $y1 [expr {$trunk_x($net) + $half}] $y2
    set trunk_span($net) [list $y1 $y2]

    # fourth-metal links closer than a pad and a space leave a notch between their pads, so it is filled
    set ys [lsort -real $ys]
    foreach lower [lrange $ys 0 end-1] upper [lrange $ys 1 end] {
        if {$half < 0.25 && $upper - $lower < 0.8} {
            wire m3 $net [expr {$trunk_x($net) - 0.25}] $lower [expr {$trunk_x($net) + 0.25}] $upper
        }
    }
}

# labels
proc net_label {net x y layer} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
}
set index 0
foreach net $ports {
    net_label $net $trunk_x($net) [expr {$y_top - 0.2}] metal3
    port make [incr index]
}
foreach net {out1 out1d gp gn fb_p fb_n vbs} {
    lassign $trunk_span($net) y1 y2
    net_label $net $trunk_x($net) [expr {($y1 + $y2) / 2.0}] metal3
}
net_label nfs $nfs_x $nfs_y metal3

# different nets on one layer must keep their spacing
set clashes 0
foreach layer {m1 m2 m3 m4} {
    set shapes [lsort -real -index 2 [lsearch -all -inline -index 0 $wires $layer]]
    set space [dict get $spacing $layer]
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] -> net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] -> other u1 v1 u2 v2
            if {$u1 >= $x2 + $space} break
            if {$net eq $other} continue
            if {$v1 < $y2 + $space - 1e-6 && $v2 > $y1 - $space + 1e-6 && $u1 < $x2 + $space - 1e-6} {
                puts "clash on $layer: $net ($x1 $y1 $x2 $y2) and $other ($u1 $v1 $u2 $v2)"
                incr clashes
            }
        }
    }
}
if {$clashes > 0} {error "$clashes wires of different nets are too close"}

# core size
set core_x1 $passive_left
set core_x2 -1e9
foreach name [array names group_box] {set core_x2 [expr {max($core_x2, [lindex $group_box($name) 2])}]}
set core_y1 [expr {min($column_bottom + $group_gap, $passive_bottom)}]
set core_width [expr {$core_x2 - $core_x1}]
set core_height [expr {$y_top - $core_y1}]
puts [format "core %.1f um x %.1f um, %.4f mm2" $core_width $core_height [expr {$core_width * $core_height * 1e-6}]]

file mkdir build/layout
select top cell
gds write build/layout/railamp.gds
puts "wrote build/layout/railamp.gds"
quit -noprompt
