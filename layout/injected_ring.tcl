# Injected ring layout

units microns
drc off
snap internal

# Drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a square via centred on (x, y) with its metal pads. Metal1 pads are
# 0.3 um; the upper pads are 0.4 um to meet the 0.144 um2 minimum area alone.
proc via {name x y} {
    set level [string index $name end]
    set lower m$level
    set upper m[expr {$level + 1}]
    if {$level == 5} {
        set cut 0.31; set lower_half 0.31; set upper_half 0.82
    } else {
        set cut 0.1
        set lower_half [expr {$level == 1 ? 0.15 : 0.2}]
        set upper_half 0.2
    }
    rect $lower [expr {$x - $lower_half}] [expr {$y - $lower_half}] [expr {$x + $lower_half}] [expr {$y + $lower_half}]
    rect $upper [expr {$x - $upper_half}] [expr {$y - $upper_half}] [expr {$x + $upper_half}] [expr {$y + $upper_half}]
    rect $name [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Stack vias from metal `from` up to metal `to` at one point
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# Generate a kit cell once for each parameter set, then place it by its origin
array set generated {}
proc kitcell {device params} {
    global generated
    set key "$device $params"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sg13g2::$device {*}$params doports 0]
    }
    return $generated($key)
}

proc place {name device x y params} {
    set cell [kitcell $device $params]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $name
}

# Common MOS options: one gate contact row joined in Metal1, no gate via
proc mos {name type x y w l nf gate srcvia drnvia} {
    set params [list w $w l $l nf $nf conn_gates 1 viagate 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] \
        viasrc $srcvia viadrn $drnvia]
    place $name sg13_lv_$type $x $y $params
}

# Generator geometry: contact column pitch, diffusion edges and gate row
proc pitch {l} { return [expr {$l + 0.38}] }
proc column {x l nf i} { return [expr {$x + ($i - $nf / 2.0) * [pitch $l]}] }
# The diffusion sits 0.095 um off the cell's origin, away from the gate row
proc origin_for_bottom {ybottom w gate} {
    return [expr {$gate eq "top" ? $ybottom + $w / 2.0 + 0.095 : $ybottom + $w / 2.0 - 0.095}]
}
# Gate contact row centre, 0.22 beyond the diffusion edge
proc gate_row {y w gate} {
    return [expr {$gate eq "top" ? $y + $w / 2.0 - 0.095 + 0.22 : $y - $w / 2.0 + 0.095 - 0.22}]
}

# Substrate and well tie rows under a Metal1 strip
proc ptap_row {x1 x2 yc} {
    rect psd $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    rect psc [expr {$x1 + 0.12}] [expr {$yc - 0.08}] [expr {$x2 - 0.12}] [expr {$yc + 0.08}]
    rect m1 $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
}
proc ntap_row {x1 x2 yc} {
    rect nsd $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
    rect nsc [expr {$x1 + 0.12}] [expr {$yc - 0.08}] [expr {$x2 - 0.12}] [expr {$yc + 0.08}]
    rect m1 $x1 [expr {$yc - 0.2}] $x2 [expr {$yc + 0.2}]
}

# Floor plan of one stage (um, stage origin at the bank's lower-left)

# Stage pitch leaves a tap zone right of the inverter
set stage_pitch 19.5
# Bank grid: 4 x 4 slots of 3.9 um, the kit's cap_cmim spacing
set unit_pitch 3.9
# Ring tracks in the channel over the bank, each between two vss shields
# 1.5 um away, so that every track sees the same neighbours and no ring
# node couples to another along its track (that coupling acts twice).
set track_y         {17.8 20.8 23.8}
set shield_y        {16.3 19.3 22.3 25.3}
set track_width     0.24
set channel_bottom  15.9
# Horizontal rails and lines. The vss rail clears the top track by 3 um, as
# far as the bank lies under the bottom one, so the three tracks see alike.
set rail(vss_top)   {26.2 27.7}
set rail(n_starve)  {31.4 31.8}
set rail(pg)        {32.15 32.55}
set rail(vdd)       {41.0 43.0}
set rail(vss_bot)   {-5.0 -4.0}
set rail(band3)     {-5.75 -5.45}
set rail(band2)     {-6.55 -6.25}
set rail(band1)     {-7.35 -7.05}
set rail(band0)     {-8.15 -7.85}
# Power-down lines between the vss rail and n_starve, clear of the devices'
# gate rows: pd runs the whole width into the bias section, pd_b from its
# inverter right of the buffer into the gap before the bias section
set rail(pd)        {29.35 29.65}
set rail(pd_b)      {28.5 28.8}
# Device rows: diffusion bottoms
set nmos_bottom 28.8
set pmos_bottom 32.6
# Inverter column: the output runs straight down into the bank's free slot,
# the input 1.65 um to its left to keep the two verticals apart
set out_x 13.65
set in_x 12.0
set mns_x 10.0
# Gap rows for the node jumpers and the inverter drain straps
set out_stub_y 31.0
set join_y 31.65
# Metal4 jumper from each node's pull-down to its column
set jumper_y 28.65

proc mid {pair} { return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] }

# One ring stage: starved inverter and its switched MIM bank
proc draw_stage {} {
    global stage_pitch unit_pitch rail channel_bottom
    global nmos_bottom pmos_bottom out_x in_x mns_x out_stub_y jumper_y
    set width $stage_pitch

    # Bank units: groups of 8, 4, 2 and 1 with slot (3,3) left for the output via
    set groups {3 {0 0 0 1 0 2 0 3 1 0 1 1 1 2 1 3} 2 {2 0 2 1 2 2 2 3} 1 {3 0 3 1} 0 {3 2}}
    set unit_cell [kitcell cap_cmim {w 2.0 l 2.0 bconnect 0 tconnect 0}]
    set n 0
    foreach {group slots} $groups {
        foreach {col row} $slots {
            set x [expr {1.95 + $col * $unit_pitch}]
            set y [expr {1.95 + $row * $unit_pitch}]
            box values $x $y $x $y
            getcell $unit_cell child 0 0 parent $x $y
            identify cb${group}_[incr n]
        }
    }

    # Bottom plates merged over each group
    rect m5 0.3 0.3 7.5 15.3
    rect m5 8.1 0.3 11.4 15.3
    rect m5 12.0 0.3 15.3 7.5
    rect m5 12.0 8.1 15.3 11.4

    # Top plates: one TopMetal1 strip a column, joined over the top row
    foreach col {0 1 2 3} {
        set x [expr {1.95 + $col * $unit_pitch}]
        rect m6 [expr {$x - 0.82}] 1.1 [expr {$x + 0.82}] 14.47
    }
    rect m6 1.13 12.83 14.47 14.47

    # Fixed unit right of the bank, one pitch from its own and the next
    # stage's units: top plate on the node, bottom plate down to vss_bot
    set fixed_x [expr {1.95 + 4 * $unit_pitch}]
    box values $fixed_x 1.95 $fixed_x 1.95
    getcell [kitcell cap_cmim {w 1.56 l 1.56 bconnect 0 tconnect 0}] child 0 0 parent $fixed_x 1.95
    identify cfix
    rect m6 [expr {$fixed_x - 0.82}] 1.1 [expr {$fixed_x + 0.82}] 14.47
    rect m6 14.47 12.83 [expr {$fixed_x + 0.82}] 14.47
    rect m5 [expr {$fixed_x - 1.65}] 0.3 [expr {$fixed_x + 1.65}] 3.6
    rect m5 [expr {$fixed_x - 0.3}] [expr {[mid $rail(vss_bot)] - 0.3}] [expr {$fixed_x + 0.3}] 0.3
    stack $fixed_x [mid $rail(vss_bot)] 3 5
    # Output node enters the bank through the free slot
    rect m5 [expr {$out_x - 0.31}] [expr {13.65 - 0.31}] [expr {$out_x + 0.31}] [expr {13.65 + 0.31}]
    via via5 $out_x 13.65
    stack $out_x 13.65 2 5

    # Band switches under the bank: band-node column and its via stack to the plate
    # Name, finger width, fingers, band-node column and gate via
    set switches {
        mnb3 2.0 2 3.9 2.7
        mnb2 1.0 2 9.0 7.8
        mnb0 0.5 1 11.7 10.5
        mnb1 1.0 1 14.3 13.1
    }
    set stack_y -0.6
    set sw_top -1.5
    foreach {name w nf band_x gate_x} $switches {
        set oy [origin_for_bottom [expr {$sw_top - $w}] $w bottom]
        # Band node on the generator's middle (nf 2) or right (nf 1) column
        set ox [expr {$nf == 2 ? $band_x : $band_x - 0.255}]
        mos $name nmos $ox $oy $w 0.13 $nf bottom 0 100
        if {$nf == 2} {
            set vss_cols [list [expr {$ox - 0.51}] [expr {$ox + 0.51}]]
        } else {
            set vss_cols [list [expr {$ox - 0.255}]]
        }
        # Plate tab and via stack down to the band-node column (b0 comes in on Metal4)
        if {$name eq "mnb0"} {
            stack $band_x $stack_y 1 4
        } else {
            rect m5 [expr {$band_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$band_x + 0.3}] 0.6
            stack $band_x $stack_y 1 5
        }
        rect m1 [expr {$band_x - 0.13}] [expr {$sw_top - 0.1}] [expr {$band_x + 0.13}] $stack_y
        # Source columns down to the vss rail
        foreach cx $vss_cols {
            rect m2 [expr {$cx - 0.1}] [mid $rail(vss_bot)] [expr {$cx + 0.1}] [expr {$sw_top - 0.2}]
            stack $cx [mid $rail(vss_bot)] 1 3
        }
        # Gate row out to its band line
        set gy [gate_row $oy $w bottom]
        rect m1 [expr {$gate_x - 0.15}] [expr {$gy - 0.08}] [expr {$ox}] [expr {$gy + 0.08}]
        via via1 $gate_x $gy
        set line [lindex {band0 band1 band2 band3} [string index $name end]]
        rect m2 [expr {$gate_x - 0.1}] [mid $rail($line)] [expr {$gate_x + 0.1}] $gy
        via via2 $gate_x [mid $rail($line)]
    }
    # b0 reaches its switch through Metal4 in the gap between columns 2 and 3.
    # Via4 must keep 0.81 um from the MIM, so it sits on a tab into the free slot.
    rect m5 12.0 11.4 12.6 12.6
    via via4 12.3 12.3
    rect m4 11.6 12.1 12.5 12.5
    rect m4 11.6 -0.8 11.8 12.5

    # Starved inverter: MPS and MNS carry the bias, MPI and MNI switch
    # MPS as 8 fingers of 7.5 um keeps its gate row clear of the input jumper
    set mps_x 6.0
    set mps_y [origin_for_bottom $pmos_bottom 7.5 bottom]
    set mpi_y [origin_for_bottom $pmos_bottom 3.0 bottom]
    set mni_y [origin_for_bottom $nmos_bottom 1.5 top]
    set mns_y [origin_for_bottom $nmos_bottom 2.5 top]
    # The inverter's output is the middle column (one drain for two fingers)
    mos mps pmos $mps_x $mps_y 7.5 0.78 8 bottom 100 0
    mos mpi pmos $out_x $mpi_y 3.0 0.13 2 bottom 100 0
    mos mni nmos $out_x $mni_y 1.5 0.13 2 top 100 0
    mos mns nmos $mns_x $mns_y 2.5 0.26 4 top 100 0

    # sp: MPS drains and MPI outer columns up to a strap above MPS
    set sp_y [expr {$pmos_bottom + 7.5 + 0.3}]
    for {set i 0} {$i <= 8} {incr i 2} {
        set cx [column $mps_x 0.78 8 $i]
        rect m1 [expr {$cx - 0.13}] [expr {$pmos_bottom + 7.4}] [expr {$cx + 0.13}] [expr {$sp_y + 0.25}]
    }
    foreach i {0 2} {
        set cx [column $out_x 0.13 2 $i]
        rect m1 [expr {$cx - 0.13}] [expr {$pmos_bottom + 2.9}] [expr {$cx + 0.13}] [expr {$sp_y + 0.25}]
    }
    rect m1 [column $mps_x 0.78 8 0] $sp_y [expr {[column $out_x 0.13 2 2] + 0.13}] [expr {$sp_y + 0.25}]
    # vdd: MPS sources up to the rail
    for {set i 1} {$i < 8} {incr i 2} {
        set cx [column $mps_x 0.78 8 $i]
        rect m2 [expr {$cx - 0.1}] [expr {$pmos_bottom + 7.4}] [expr {$cx + 0.1}] [mid $rail(vdd)]
        stack $cx [mid $rail(vdd)] 1 3
    }
    # pg: MPS gate row out to the left, up to its line
    set gy [gate_row $mps_y 7.5 bottom]
    # Via pad sits 0.1 um low to clear the first drain column
    rect m1 0.35 [expr {$gy - 0.08}] [column $mps_x 0.78 8 0] [expr {$gy + 0.08}]
    stack 0.5 [expr {$gy - 0.1}] 1 3

    # sn: MNS drains and MNI outer columns down to a strap
    set sn_y [expr {$nmos_bottom - 0.7}]
    for {set i 0} {$i <= 4} {incr i 2} {
        set cx [column $mns_x 0.26 4 $i]
        rect m1 [expr {$cx - 0.13}] $sn_y [expr {$cx + 0.13}] [expr {$nmos_bottom + 0.1}]
    }
    foreach i {0 2} {
        set cx [column $out_x 0.13 2 $i]
        rect m1 [expr {$cx - 0.13}] $sn_y [expr {$cx + 0.13}] [expr {$nmos_bottom + 0.1}]
    }
    rect m1 [expr {[column $mns_x 0.26 4 0] - 0.13}] $sn_y [expr {[column $out_x 0.13 2 2] + 0.13}] [expr {$sn_y + 0.25}]
    # vss: MNS sources down to the rail
    foreach i {1 3} {
        set cx [column $mns_x 0.26 4 $i]
        rect m2 [expr {$cx - 0.1}] [mid $rail(vss_top)] [expr {$cx + 0.1}] [expr {$nmos_bottom + 0.1}]
        stack $cx [mid $rail(vss_top)] 1 3
    }
    # n_starve: MNS gate row out to the left, up to its line
    set gy [gate_row $mns_y 2.5 top]
    set gx [expr {[column $mns_x 0.26 4 0] - 0.6}]
    rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] [column $mns_x 0.26 4 0] [expr {$gy + 0.08}]
    via via1 $gx $gy
    rect m2 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] [mid $rail(n_starve)]
    via via2 $gx [mid $rail(n_starve)]

    # Input: MPI and MNI gate rows joined left of the inverter, then down to the channel
    set top_gate [gate_row $mpi_y 3.0 bottom]
    set bottom_gate [gate_row $mni_y 1.5 top]
    rect m1 [expr {$in_x - 0.15}] [expr {$top_gate - 0.08}] [column $out_x 0.13 2 0] [expr {$top_gate + 0.08}]
    rect m1 [expr {$in_x - 0.15}] [expr {$bottom_gate - 0.08}] [column $out_x 0.13 2 0] [expr {$bottom_gate + 0.08}]
    rect m1 [expr {$in_x - 0.15}] [expr {$bottom_gate - 0.08}] [expr {$in_x + 0.15}] [expr {$top_gate + 0.08}]
    via via1 $in_x $out_stub_y
    rect m2 [expr {$in_x - 0.1}] $channel_bottom [expr {$in_x + 0.1}] $out_stub_y

    # Output: MPI and MNI middle columns straight down into the bank
    rect m2 [expr {$out_x - 0.1}] 13.65 [expr {$out_x + 0.1}] [expr {$pmos_bottom + 2.9}]
    via via1 $out_x $out_stub_y

    # Power-down pull-down on the input node, left of MNS. Its drain reaches
    # the input column on a short Metal4 jumper, and its gate meets the pd line.
    set pd_x 7.6
    set pd_y [origin_for_bottom $nmos_bottom 0.3 top]
    mos mnxoff nmos $pd_x $pd_y 0.3 0.13 1 top 0 100
    set drain_x [column $pd_x 0.13 1 0]
    set source_x [column $pd_x 0.13 1 1]
    rect m1 [expr {$drain_x - 0.15}] [expr {$nmos_bottom - 0.15}] [expr {$drain_x + 0.15}] [expr {$nmos_bottom + 0.2}]
    rect m2 [expr {$drain_x - 0.1}] $jumper_y [expr {$drain_x + 0.1}] [expr {$nmos_bottom + 0.2}]
    stack $drain_x $jumper_y 2 4
    rect m4 [expr {$drain_x - 0.2}] [expr {$jumper_y - 0.1}] [expr {$in_x + 0.2}] [expr {$jumper_y + 0.1}]
    stack $in_x $jumper_y 2 4
    rect m1 [expr {$source_x - 0.13}] [mid $rail(vss_top)] [expr {$source_x + 0.13}] [expr {$nmos_bottom + 0.1}]
    set gy [gate_row $pd_y 0.3 top]
    set gx [expr {$pd_x - 0.855}]
    rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] $drain_x [expr {$gy + 0.08}]
    rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] [expr {$gx + 0.15}] [mid $rail(pd)]
    stack $gx [mid $rail(pd)] 1 3

    # Rails and lines across the whole pitch, so that stages abut
    foreach name {vdd pg n_starve vss_top vss_bot band3 band2 band1 band0} {
        rect m3 0 [lindex $rail($name) 0] $width [lindex $rail($name) 1]
    }

    # Ties: substrate under both vss rails, n-well under vdd
    set vss_y [mid $rail(vss_top)]
    ptap_row 0 $width $vss_y
    foreach x {1.0 3.5 6.0 8.5} { stack $x $vss_y 1 3 }
    set vss_y [mid $rail(vss_bot)]
    ptap_row 0 $width $vss_y
    foreach x {1.0 6.0 16.5} { stack $x $vss_y 1 3 }
    set vdd_y [mid $rail(vdd)]
    rect nwell 0 [expr {$pmos_bottom - 0.6}] $width [lindex $rail(vdd) 1]
    ntap_row 0.3 [expr {$width - 0.3}] $vdd_y
    stack 16.5 $vdd_y 1 3
}

# Inverter in the device rows: PMOS gate row below it, NMOS gate row above,
# the gates joined by a Metal1 jumper on the left and the drains by a Metal2
# strap at join_y. Outputs take the columns with vias, sources run in Metal1
# to the tie strips. Returns the jumper's x.
proc inverter {pname nname x wp nfp wn nfn} {
    global nmos_bottom pmos_bottom rail join_y
    set py [origin_for_bottom $pmos_bottom $wp bottom]
    set ny [origin_for_bottom $nmos_bottom $wn top]
    set xs {}
    foreach {name type y w nf gate} [list $pname pmos $py $wp $nfp bottom $nname nmos $ny $wn $nfn top] {
        if {$nf == 1} {
            mos $name $type $x $y $w 0.13 1 $gate 0 100
            set outs {0}; set sources {1}
        } else {
            mos $name $type $x $y $w 0.13 $nf $gate 100 0
            set outs {}; set sources {}
            for {set i 0} {$i <= $nf} {incr i} {
                if {$i % 2} {lappend outs $i} else {lappend sources $i}
            }
        }
        set half($type) [expr {$nf * [pitch 0.13] / 2.0 + 0.15}]
        set gy($type) [gate_row $y $w $gate]
        set first($type) [column $x 0.13 $nf 0]
        foreach i $sources {
            set cx [column $x 0.13 $nf $i]
            if {$type eq "pmos"} {
                rect m1 [expr {$cx - 0.13}] [expr {$pmos_bottom + $w - 0.1}] [expr {$cx + 0.13}] [mid $rail(vdd)]
            } else {
                rect m1 [expr {$cx - 0.13}] [mid $rail(vss_top)] [expr {$cx + 0.13}] [expr {$nmos_bottom + 0.1}]
            }
        }
        foreach i $outs {
            set cx [column $x 0.13 $nf $i]
            lappend xs $cx
            # Metal1 runs past the diffusion away from the gate row, for the
            # 0.09 um2 minimum area of a narrow finger
            if {$type eq "pmos"} {
                rect m1 [expr {$cx - 0.15}] [expr {$pmos_bottom + 0.1}] [expr {$cx + 0.15}] [expr {$pmos_bottom + $w + 0.15}]
                rect m2 [expr {$cx - 0.1}] $join_y [expr {$cx + 0.1}] [expr {$pmos_bottom + 0.1}]
            } else {
                rect m1 [expr {$cx - 0.15}] [expr {$nmos_bottom - 0.15}] [expr {$cx + 0.15}] [expr {$nmos_bottom + $w - 0.1}]
                rect m2 [expr {$cx - 0.1}] [expr {$nmos_bottom + $w - 0.1}] [expr {$cx + 0.1}] $join_y
            }
        }
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.1}] [expr {$join_y - 0.15}] [expr {[lindex $xs end] + 0.1}] [expr {$join_y + 0.15}]

    # Gate jumper 0.45 um clear of the wider device
    set gx [expr {$x - max($half(pmos), $half(nmos)) - 0.45}]
    foreach type {pmos nmos} {
        rect m1 [expr {$gx - 0.15}] [expr {$gy($type) - 0.08}] $first($type) [expr {$gy($type) + 0.08}]
    }
    rect m1 [expr {$gx - 0.15}] [expr {$gy(nmos) - 0.08}] [expr {$gx + 0.15}] [expr {$gy(pmos) + 0.08}]
    return $gx
}

# Drive a gate jumper from an output strap ending at x_from
proc drive {x_from gx} {
    global join_y
    rect m2 $x_from [expr {$join_y - 0.15}] $gx [expr {$join_y + 0.15}]
    via via1 $gx $join_y
}

# Bias section procedures: starving chain, V-to-I and floor

# Draw a cut with both of its metals around it
proc bias_via {cut llx lly urx ury} {
    set metals [dict create via1 {metal1 metal2} via2 {metal2 metal3} \
        via3 {metal3 metal4} via4 {metal4 metal5} via5 {metal5 metal6}]
    foreach metal [dict get $metals $cut] {
        set margin [expr {$metal eq "metal6" ? 0.42 : ($cut eq "via5" ? 0.1 : 0.05)}]
        rect $metal [expr {$llx - $margin}] [expr {$lly - $margin}] \
            [expr {$urx + $margin}] [expr {$ury + $margin}]
    }
    rect $cut $llx $lly $urx $ury
}

# Draw a stack of cuts from one metal to a higher one
proc bias_stack {from to llx lly urx ury} {
    for {set level $from} {$level < $to} {incr level} {
        bias_via via$level $llx $lly $urx $ury
    }
}

# Place a kit MOSFET by its lower-left corner and record its geometry
# The device is drawn with gate contacts on top only, vias on the even
# strips and none on the odd ones, so that the odd strips can run down in
# Metal1 to a rail under the device while Metal2 joins the even strips.
proc bias_mos {name type w l nf llx lly} {
    global bias_dev
    box $llx $lly $llx $lly
    magic::gencell sg13g2::$type $name w $w l $l nf $nf doports 0 \
        topc 1 botc 0 viasrc 0 viadrn 100 viagate 0
    select cell $name
    set bbox [select bbox]
    select clear
    lassign $bbox x0 y0 x1 y1
    set pitch [expr {$l + 0.38}]
    set center [expr {($x0 + $x1) / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$center + ($k - $nf / 2.0) * $pitch}]
    }
    set top [expr {$y1 - 0.37}]
    set bias_dev($name,bbox) $bbox
    set bias_dev($name,strips) $strips
    set bias_dev($name,top) $top
    set bias_dev($name,bottom) [expr {$top - $w}]
    set bias_dev($name,mid) [expr {$top - $w / 2.0}]
    set bias_dev($name,gate) [list [expr {$top + 0.115}] [expr {$top + 0.325}]]
    set bias_dev($name,l) $l
    set bias_dev($name,nf) $nf
}

# Join the gate contacts with a Metal1 bar, reaching from x0 to x1
proc bias_gate_bar {name x0 x1} {
    global bias_dev
    lassign $bias_dev($name,gate) y0 y1
    rect metal1 $x0 $y0 $x1 $y1
}

# Join the even strips with a Metal2 bar, reaching from x0 to x1
proc bias_even_bar {name x0 x1} {
    global bias_dev
    set y [expr {$bias_dev($name,mid)}]
    rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# Run the odd strips down to a Metal1 rail, over a tap if one is named
# The rail sits 0.3 um under the gate poly's end, which keeps the tap
# 0.48 um from the channel (pSD.i and pSD.j ask for 0.33 um).
proc bias_rail {name x0 x1 tap} {
    global bias_dev
    lassign $bias_dev($name,bbox) bx0 by0 bx1 by1
    set railtop [expr {$by0 - 0.3}]
    set railbottom [expr {$by0 - 0.75}]
    set k 0
    foreach x $bias_dev($name,strips) {
        if {$k % 2 == 1} {
            rect metal1 [expr {$x - 0.13}] $railtop [expr {$x + 0.13}] \
                [expr {$bias_dev($name,bottom) + 0.2}]
        }
        incr k
    }
    rect metal1 $x0 $railbottom $x1 $railtop
    if {$tap ne ""} {
        set contact [dict get {psd psc nsd nsc} $tap]
        rect $tap $x0 $railbottom $x1 $railtop
        rect $contact [expr {$x0 + 0.07}] [expr {$railbottom + 0.07}] \
            [expr {$x1 - 0.07}] [expr {$railtop - 0.07}]
    }
    set bias_dev($name,rail) [list $railbottom $railtop]
}

# Place a kit resistor or capacitor with its bounding box at llx lly
proc bias_part {name type llx lly args} {
    global bias_dev
    box $llx $lly $llx $lly
    eval [list magic::gencell sg13g2::$type $name] $args doports 0
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    select clear
    if {abs($x0 - $llx) > 0.001 || abs($y0 - $lly) > 0.001} {
        select cell $name
        move [expr {$llx - $x0}] [expr {$lly - $y0}]
        select cell $name
        lassign [select bbox] x0 y0 x1 y1
        select clear
    }
    set bias_dev($name,bbox) [list $x0 $y0 $x1 $y1]
}

# Record one pin and label it
proc bias_pin {net llx lly urx ury} {
    global bias_pin
    set bias_pin($net) {}
    foreach value [list $llx $lly $urx $ury] {
        lappend bias_pin($net) [format %.3f $value]
    }
    rect metal3 $llx $lly $urx $ury
    box $llx $lly $urx $ury
    label $net FreeSans 0.4 0 0 0 c metal3
}

# Place a V-to-I: its rppd, the NMOS above it, and the gate out to its pin
proc bias_v_to_i {res res_x res_w res_l mos w nf mos_x mos_y rail_right gate_x pin pin_right} {
    global bias_dev
    bias_part $res rppd $res_x 4.5 w $res_w l $res_l bar 0
    bias_mos $mos sg13_lv_nmos $w 0.5 $nf $mos_x $mos_y
    bias_rail $mos [expr {$mos_x - 0.1}] $rail_right ""
    bias_even_bar $mos 0.2 [lindex $bias_dev($mos,strips) end]
    bias_gate_bar $mos $gate_x [lindex $bias_dev($mos,strips) end]
    lassign $bias_dev($mos,gate) gate0 gate1
    rect metal1 $gate_x [expr {$gate0 - 0.1}] [expr {$gate_x + 0.6}] [expr {$gate1 + 0.1}]
    bias_stack 1 3 [expr {$gate_x + 0.1}] [expr {$gate0 - 0.05}] [expr {$gate_x + 0.5}] [expr {$gate1 + 0.05}]
    bias_pin $pin 0 [expr {$gate0 - 0.2}] $pin_right [expr {$gate1 + 0.2}]
}

proc draw_ring_bias {} {
    global bias_dev bias_pin
    array unset bias_dev
    array unset bias_pin
    cellname create ring_bias
    load ring_bias
    set width 65.2

    # Place the starving chain heads
    # Four units of 12 fingers of 10 um at L 0.78 um in one row and one
    # orientation: MPD is one unit and MPN three, so the 1:3 copy is made of
    # identical fingers. A 1 um channel between units carries Metal2 down.
    set pitch 15.84
    for {set unit 0} {$unit < 4} {incr unit} {
        set name [lindex {MPD MPN MPN1 MPN2} $unit]
        bias_mos $name sg13_lv_pmos 10 0.78 12 [expr {1.0 + $unit * $pitch}] 56.5
    }
    set row_right [lindex $bias_dev(MPN2,bbox) 2]

    # Join head gates, sources and well taps
    bias_gate_bar MPD 0.2 [lindex $bias_dev(MPN2,strips) end]
    foreach name {MPD MPN MPN1 MPN2} {
        lassign $bias_dev($name,bbox) x0 y0 x1 y1
        bias_rail $name [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] nsd
        rect metal1 $x0 54.9 $x1 [lindex $bias_dev($name,rail) 0]
        bias_stack 1 3 [expr {$x0 + 0.5}] 55.0 [expr {$x1 - 0.5}] 55.45
    }
    rect metal1 1.0 55.3 $row_right 56.2
    rect nwell 0.7 55.4 [expr {$row_right + 0.3}] 66.8

    # Join head drains
    bias_even_bar MPD 0.2 [lindex $bias_dev(MPD,strips) end]
    bias_even_bar MPN 16.19 [lindex $bias_dev(MPN2,strips) end]

    # Draw the supply band
    bias_pin vdd 0 53.0 $row_right 56.2

    # Run pg down the left edge
    lassign $bias_dev(MPD,gate) gate0 gate1
    rect metal2 0.2 20.95 0.5 $gate1
    bias_via via1 0.25 $gate0 0.45 $gate1
    rect metal1 0.2 [expr {$gate0 - 0.05}] 0.6 [expr {$gate1 + 0.05}]

    # Run n_starve down the channel after MPD
    set ns_mid $bias_dev(MPN,mid)
    bias_pin n_starve 0 [expr {$ns_mid - 0.3}] 16.49 [expr {$ns_mid + 0.3}]
    bias_via via2 16.24 [expr {$ns_mid - 0.15}] 16.44 [expr {$ns_mid + 0.15}]

    # Place the starving chain tail
    # MND is 10 fingers of 6 um at L 0.26 um, close to square.
    bias_mos MND sg13_lv_nmos 6 0.26 10 17.0 30.0
    bias_rail MND 16.9 25.0 psd
    bias_even_bar MND 16.19 [lindex $bias_dev(MND,strips) end]
    bias_gate_bar MND 16.14 [lindex $bias_dev(MND,strips) end]
    lassign $bias_dev(MND,gate) gate0 gate1
    rect metal2 16.19 $bias_dev(MND,mid) 16.49 $ns_mid
    bias_via via1 16.24 $gate0 16.44 $gate1
    lassign $bias_dev(MND,rail) rail0 rail1
    bias_stack 1 4 24.3 [expr {$rail0 + 0.05}] 24.8 [expr {$rail1 - 0.05}]

    # Draw the return band and drop MND's source into it
    bias_pin vss 0 0 $width 3.7
    rect metal4 24.2 0.8 24.9 $rail1
    bias_via via3 24.3 0.9 24.8 3.3

    # Place the integral V-to-I
    # MNINT is 6 fingers of 5 um, square; RINT sits under it so that s_int
    # is a short Metal2 drop.
    bias_v_to_i RINT 14.5 12.5 10 MNINT 5 6 17.0 18.3 22.68 15.9 v_int 16.45

    # Place the proportional V-to-I
    # MNPROP is 2 fingers of 3.5 um above the top end of RPROP.
    bias_v_to_i RPROP 1.0 10 40 MNPROP 3.5 2 3.0 48.3 5.16 1.9 v_prop 2.55

    # Return the resistors to vss through their power-down switches
    # Each switch stands under the band, below its resistor. The resistor's
    # bottom head drops to the switch's drains on a Metal2 plate that leaves
    # the left end of the band to the guard ring's own tie. The sources run
    # on Metal3 up the switch's right side into the band.
    set switch_bottom -6.6
    foreach {name switch nf sw_x} {RPROP MNPROPSW 6 5.0 RINT MNINTSW 48 17.3} {
        lassign $bias_dev($name,bbox) x0 y0 x1 y1
        set head [expr {$y0 + 1.395}]
        rect metal1 [expr {$x0 + 1.09}] 0.8 [expr {$x1 - 1.09}] 5.04
        bias_stack 1 3 [expr {$x0 + 1.2}] 0.9 [expr {$x0 + 2.2}] 3.4
        bias_mos $switch sg13_lv_nmos 5 0.13 $nf $sw_x $switch_bottom
        set strips $bias_dev($switch,strips)
        lassign $bias_dev($switch,bbox) bx0 by0 bx1 by1
        lassign $bias_dev($switch,gate) gate0 gate1

        # Foot: head to the even strips
        bias_even_bar $switch [lindex $strips 0] [lindex $strips end]
        rect metal2 [expr {$x0 + 1.09}] 3.7 [expr {$x1 - 1.09}] $head
        rect metal2 [expr {$sw_x - 0.15}] [expr {$bias_dev($switch,mid) - 0.15}] [expr {$x1 - 1.09}] 3.9

        # Sources: a wide rail, then Metal3 up into the band
        bias_rail $switch [expr {$bx0 + 0.05}] [expr {$bx1 - 0.05}] psd
        lassign $bias_dev($switch,rail) rail0 rail1
        rect metal1 [expr {$bx0 + 0.05}] [expr {$rail0 - 1.05}] [expr {$bx1 - 0.05}] $rail0
        bias_stack 1 3 [expr {$bx0 + 0.15}] [expr {$rail0 - 0.95}] [expr {$bx1 - 0.15}] [expr {$rail1 - 0.05}]
        rect metal3 [expr {$bx0 + 0.05}] [expr {$rail0 - 1.05}] [expr {$bx1 + 1.8}] $rail1
        rect metal3 [expr {$bx1 + 0.3}] [expr {$rail0 - 1.05}] [expr {$bx1 + 1.8}] 0.5

        # Gate: contact row out to a stack on the left
        set gate_x [expr {$sw_x - 0.55}]
        bias_gate_bar $switch [expr {$gate_x - 0.5}] [lindex $strips end]
        bias_stack 1 4 [expr {$gate_x - 0.45}] $gate0 [expr {$gate_x + 0.1}] $gate1
    }

    # Join the switches' gates on Metal4 to the left edge, where pd_b comes down
    rect metal4 -0.7 [expr {$gate0 - 0.05}] [expr {$gate_x + 0.15}] [expr {$gate1 + 0.05}]
    set bias_pin(pd_b) [list -0.7 [expr {$gate0 - 0.05}] -0.3 [expr {$gate1 + 0.05}]]

    # Drop s_prop and s_int
    set head [expr {[lindex $bias_dev(RPROP,bbox) 3] - 1.395}]
    lassign $bias_dev(MNPROP,rail) rail0 rail1
    rect metal2 3.2 $head 4.9 $rail1
    bias_via via1 3.3 [expr {$rail0 + 0.05}] 4.8 [expr {$rail1 - 0.05}]
    set head [expr {[lindex $bias_dev(RINT,bbox) 3] - 1.395}]
    lassign $bias_dev(MNINT,rail) rail0 rail1
    rect metal2 17.2 $head 22.4 $rail1
    bias_via via1 17.3 [expr {$rail0 + 0.05}] 22.3 [expr {$rail1 - 0.05}]

    # Place the floor filter resistor
    # RMINF is two 40.59 um segments in series, since the schematic's one
    # bend (b=1) makes it 81.18 um long. The min_f half stands in the gap
    # between the two columns of MIMs, under the TopMetal1 drop of min_f,
    # with its guard ring tied to RINT's. The min_n half stands right of the
    # floor pair, and the two meet at their feet on Metal3.
    bias_part RMINF rhigh 31.33 4.5 w 0.5 l 40.59 bar 0
    bias_part RMINF_N rhigh 47.8 4.5 w 0.5 l 40.59 bar 0
    lassign $bias_dev(RMINF,bbox) x0 y0 x1 y1
    set center [expr {($x0 + $x1) / 2.0}]
    set ring [expr {[lindex $bias_dev(RINT,bbox) 2] - 0.54}]
    rect metal1 $ring 10.0 [expr {$center - 0.73}] 10.4
    set top_head [expr {$y1 - 1.395}]
    set bottom_head [expr {$y0 + 1.025}]

    # Drop min_f from TopMetal1
    rect metal2 [expr {$center - 0.3}] $top_head [expr {$center + 0.3}] 48.8
    bias_stack 2 6 [expr {$center - 0.35}] 47.85 [expr {$center + 0.35}] 48.55

    # Place the floor sink
    # MNMIN is drawn as 2 fingers of 2.5 um, the same total width as 5 of 1 um.
    bias_mos MNMIN sg13_lv_nmos 2.5 0.5 2 34.8 43.0
    bias_rail MNMIN 34.7 37.8 psd
    lassign $bias_dev(MNMIN,rail) rail0 rail1
    bias_stack 1 4 37.1 [expr {$rail0 + 0.05}] 37.6 [expr {$rail1 - 0.05}]
    rect metal4 37.0 0.8 37.7 $rail1
    bias_via via3 37.1 0.9 37.6 3.3
    bias_gate_bar MNMIN 33.95 [lindex $bias_dev(MNMIN,strips) end]
    lassign $bias_dev(MNMIN,gate) gate0 gate1
    bias_via via1 34.05 $gate0 34.3 $gate1
    rect metal2 [expr {$center - 0.3}] [expr {$gate0 - 0.05}] 34.35 $top_head
    bias_even_bar MNMIN 34.2 [lindex $bias_dev(MNMIN,strips) end]
    set mid $bias_dev(MNMIN,mid)
    bias_via via2 34.3 [expr {$mid - 0.1}] 34.6 [expr {$mid + 0.1}]
    bias_pin pg 0 [expr {$mid - 0.3}] 34.7 [expr {$mid + 0.3}]
    bias_via via2 0.25 [expr {$mid - 0.15}] 0.45 [expr {$mid + 0.15}]

    # Place the floor reference pair
    # MPMIN and MPMINM are 2 fingers of 2 um each in one well.
    bias_mos MPMIN sg13_lv_pmos 2 0.5 2 38.5 48.5
    bias_mos MPMINM sg13_lv_pmos 2 0.5 2 41.5 48.5
    bias_rail MPMIN 38.8 43.88 nsd
    bias_rail MPMINM 38.8 47.3 ""
    rect nwell 38.5 47.4 44.18 [lindex $bias_dev(MPMIN,bbox) 3]
    lassign $bias_dev(MPMIN,rail) rail0 rail1
    bias_stack 1 3 46.6 [expr {$rail0 + 0.05}] 47.2 [expr {$rail1 - 0.05}]
    rect metal3 46.5 $rail0 47.3 53.2
    bias_gate_bar MPMIN 37.45 [lindex $bias_dev(MPMINM,strips) end]
    lassign $bias_dev(MPMIN,gate) gate0 gate1
    bias_via via1 37.55 $gate0 37.75 $gate1
    bias_even_bar MPMIN 37.5 [lindex $bias_dev(MPMIN,strips) end]
    rect metal2 37.5 46.3 37.8 $gate1
    bias_via via2 37.55 46.4 37.75 46.8
    bias_pin i_ring 0 46.3 37.85 46.9

    # Wire min_n
    lassign $bias_dev(RMINF_N,bbox) x0 y0 x1 y1
    set center_n [expr {($x0 + $x1) / 2.0}]
    bias_even_bar MPMINM [lindex $bias_dev(MPMINM,strips) 0] [expr {$center_n + 0.3}]
    rect metal2 [expr {$center_n - 0.3}] [expr {$y1 - 1.395}] [expr {$center_n + 0.3}] $bias_dev(MPMINM,mid)
    rect metal2 44.6 5.5 44.9 $bias_dev(MPMINM,mid)
    rect metal2 41.3 5.5 44.9 5.9

    # Join the resistor's feet and tie the second guard ring to vss
    foreach x [list $center $center_n] {
        rect metal2 [expr {$x - 0.3}] $bottom_head [expr {$x + 0.3}] 5.9
        bias_via via2 [expr {$x - 0.2}] 5.5 [expr {$x + 0.2}] 5.9
    }
    rect metal3 [expr {$center - 0.3}] 5.5 [expr {$center_n + 0.3}] 5.9
    rect metal1 $x0 0.8 $x1 [expr {$y0 + 0.4}]
    bias_stack 1 3 [expr {$x0 + 0.1}] 0.9 [expr {$x1 - 0.1}] 3.3
    bias_mos MNMIND sg13_lv_nmos 1 0.5 1 39.5 8.0
    bias_rail MNMIND 39.4 40.9 psd
    lassign $bias_dev(MNMIND,rail) rail0 rail1
    rect metal1 39.4 0.8 39.9 $rail1
    bias_stack 1 3 39.45 0.9 39.85 3.4
    bias_even_bar MNMIND [lindex $bias_dev(MNMIND,strips) 0] 41.6
    bias_gate_bar MNMIND 40.0 41.6
    lassign $bias_dev(MNMIND,gate) gate0 gate1
    bias_via via1 41.35 $gate0 41.55 $gate1
    rect metal2 41.3 5.5 41.6 [expr {$gate1 + 0.05}]

    # Place the floor's power-down pull-down
    # MNMINOFF shares MNMIN's tie rail. Its drain reaches min_f on MNMIN's gate
    # row, and its gate drops to the pd line coming in from the left edge.
    bias_mos MNMINOFF sg13_lv_nmos 0.5 0.5 1 38.3 43.0
    bias_rail MNMINOFF 37.8 39.6 psd
    set drain [lindex $bias_dev(MNMINOFF,strips) 0]
    lassign $bias_dev(MNMIN,gate) gate0 gate1
    rect metal1 [lindex $bias_dev(MNMIN,strips) end] $gate0 [expr {$drain + 0.15}] $gate1
    bias_even_bar MNMINOFF [expr {$drain - 0.15}] [expr {$drain + 0.15}]
    rect metal2 [expr {$drain - 0.15}] $bias_dev(MNMINOFF,mid) [expr {$drain + 0.15}] [expr {$gate1 + 0.05}]
    bias_via via1 [expr {$drain - 0.1}] $gate0 [expr {$drain + 0.1}] $gate1
    lassign $bias_dev(MNMINOFF,gate) gate0 gate1
    bias_gate_bar MNMINOFF $drain 40.15
    bias_via via1 39.9 $gate0 40.1 $gate1
    rect metal2 39.85 41.35 40.15 [expr {$gate1 + 0.05}]
    bias_via via2 39.9 41.4 40.1 41.6
    set bias_pin(pd) {39.85 41.35 40.15 41.65}

    # Place the floor filter MIMs
    # Four 30 um MIMs cover the section. A 2 um gap between the columns
    # leaves room for the min_f drop through Metal5.
    set corners {0.4 4.0 33.6 4.0 0.4 35.6 33.6 35.6}
    set index 0
    foreach {x y} $corners {
        bias_part CMINF$index cap_cmim $x $y w 30 l 30
        incr index
    }
    rect metal5 0.4 35.2 31.6 35.6
    rect metal5 33.6 35.2 64.8 35.6
    rect metal5 0.4 0.5 64.8 4.0
    bias_stack 3 5 1.0 0.9 64.2 3.3
    rect metal6 1.0 4.6 64.2 66.2

}

# Stage cell
cellname create ring_stage
load ring_stage
draw_stage

# Top cell
cellname create injected_ring
load injected_ring
# Stage slots left to right: stage 3 drives x0, stage 2 x2, stage 1 x1
set slot_stage {3 2 1}
set slot 0
foreach stage $slot_stage {
    set x [expr {$slot * $stage_pitch}]
    box values $x 0 $x 0
    getcell ring_stage child 0 0 parent $x 0
    identify xstage$stage
    incr slot
}

# Ring tracks: every node gets its own track over the same span, so x0, x1
# and x2 see equal wiring. Node of stage k's output, its slot, the next slot
set track_left [expr {$in_x - 0.5}]
set track_right [expr {2 * $stage_pitch + $out_x + 0.5}]
set half [expr {$track_width / 2.0}]
set ring {x0 0 2 x2 1 0 x1 2 1}
set track 0
foreach {node from to} $ring {
    set y [lindex $track_y $track]
    rect m3 $track_left [expr {$y - $half}] $track_right [expr {$y + $half}]
    via via2 [expr {$from * $stage_pitch + $out_x}] $y
    via via2 [expr {$to * $stage_pitch + $in_x}] $y
    set port_box($node) [list $track_left [expr {$y - $half}] [expr {$track_left + 0.3}] [expr {$y + $half}] m3]
    incr track
}

# Shields 0.5 um past the tracks' ends, tied to the vss rail on Metal4
set vss_y [mid $rail(vss_top)]
foreach x [list [expr {$track_left - 0.5}] [expr {$track_right + 0.5}]] {
    rect m4 [expr {$x - 0.2}] [expr {[lindex $shield_y 0] - 0.2}] [expr {$x + 0.2}] [expr {$vss_y + 0.2}]
    via via3 $x $vss_y
}
foreach y $shield_y {
    rect m3 [expr {$track_left - 0.7}] [expr {$y - $half}] [expr {$track_right + 0.7}] [expr {$y + $half}]
    foreach x [list [expr {$track_left - 0.5}] [expr {$track_right + 0.5}]] { via via3 $x $y }
}

# Taps on each ring node, drawn alike in every slot: a 1 um switch pulling
# down the node, then a load inverter. Only the switch's source and gate
# and the inverter's size differ between x0, x1 and x2.
set top_y [expr {[lindex $rail(vdd) 1] + 0.5}]
proc draw_taps {slot kind} {
    global stage_pitch nmos_bottom out_x out_stub_y rail top_y port_box
    set X [expr {$slot * $stage_pitch}]

    # Load inverter: x1 drives the buffer, x0 has its copy, x2 a small one
    switch $kind {
        pulse  {set names {mpld0 mnld0}; set wp 1.2; set wn 0.5}
        buffer {set names {mp1 mn1}; set wp 1.2; set wn 0.5}
        load   {set names {mpld2 mnld2}; set wp 0.42; set wn 0.42}
    }
    inverter {*}$names [expr {$X + 15.6}] $wp 1 $wn 1

    # Switch with the node on its left column
    set sw_x [expr {$X + 16.9}]
    set sw_name [dict get {pulse mnsw buffer mnswd1 load mnswd2} $kind]
    mos $sw_name nmos $sw_x [origin_for_bottom $nmos_bottom 1.0 bottom] 1.0 0.13 1 bottom 100 0
    set node_col [expr {$sw_x - 0.255}]
    set source_col [expr {$sw_x + 0.255}]
    set gy [expr {$nmos_bottom - 0.22}]
    rect m1 [expr {$node_col - 0.13}] [expr {$nmos_bottom + 0.9}] [expr {$node_col + 0.13}] $out_stub_y

    # Node stub from the inverter's output column to the switch
    rect m1 [expr {$X + $out_x - 0.15}] [expr {$out_stub_y - 0.15}] [expr {$node_col + 0.13}] [expr {$out_stub_y + 0.15}]

    set vss_y [mid $rail(vss_top)]
    if {$kind eq "pulse"} {
        # Gate up to a Metal4 line to the top edge, clear of the node stub
        set via_y [expr {$nmos_bottom - 0.6}]
        rect m1 [expr {$node_col - 0.15}] [expr {$via_y - 0.15}] [expr {$node_col + 0.15}] [expr {$gy + 0.08}]
        via via1 $node_col $via_y
        set pulse_x [expr {$X + 17.6}]
        rect m2 [expr {$node_col - 0.2}] [expr {$via_y - 0.2}] [expr {$pulse_x + 0.2}] [expr {$via_y + 0.2}]
        stack $pulse_x [expr {$via_y + 0.1}] 2 4
        rect m4 [expr {$pulse_x - 0.15}] [expr {$via_y + 0.1}] [expr {$pulse_x + 0.15}] $top_y
        set port_box(pulse) [list [expr {$pulse_x - 0.15}] [expr {$top_y - 0.3}] [expr {$pulse_x + 0.15}] $top_y m4]

        # Limiter in series to vss, gate on n_starve
        set lim_x [expr {$X + 18.4}]
        mos mnlim nmos $lim_x [origin_for_bottom $nmos_bottom 0.7 top] 0.7 0.26 1 top 0 0
        set lim_d [expr {$lim_x - 0.32}]
        set lim_s [expr {$lim_x + 0.32}]
        rect m1 $source_col [expr {$nmos_bottom + 0.25}] $lim_d [expr {$nmos_bottom + 0.5}]
        rect m1 [expr {$lim_s - 0.13}] $vss_y [expr {$lim_s + 0.13}] [expr {$nmos_bottom + 0.1}]
        set lim_gy [gate_row [origin_for_bottom $nmos_bottom 0.7 top] 0.7 top]
        set lim_gx [expr {$X + 19.2}]
        rect m1 $lim_d [expr {$lim_gy - 0.08}] $lim_gx [expr {$lim_gy + 0.08}]
        via via1 $lim_gx $lim_gy
        rect m2 [expr {$lim_gx - 0.1}] $lim_gy [expr {$lim_gx + 0.1}] [mid $rail(n_starve)]
        via via2 $lim_gx [mid $rail(n_starve)]
    } else {
        # Dummy: gate and source on vss
        rect m1 [expr {$node_col - 0.15}] $vss_y [expr {$node_col + 0.15}] [expr {$gy + 0.08}]
        rect m2 [expr {$source_col - 0.1}] $vss_y [expr {$source_col + 0.1}] [expr {$nmos_bottom + 0.1}]
        stack $source_col $vss_y 1 3
    }
}

draw_taps 0 pulse
draw_taps 1 load
draw_taps 2 buffer

# Output buffer right of the last slot, tapered 1 : 3 : 17 : 60 from x1.
# Its first inverter is mp1/mn1 in slot 2's taps, whose output strap ends at
# the column 15.345 um into the slot.
set buffer_left [expr {3 * $stage_pitch}]
set stages {
    mp2 mn2 3.5 1 1.8 1
    mp3 mn3 5.0 4 2.0 4
    mp4 mn4 4.4 16 2.0 13
}
set from [expr {2 * $stage_pitch + 15.345 - 0.1}]
set x [expr {$buffer_left + 0.6}]
foreach {pname nname wp nfp wn nfn} $stages {
    set half [expr {max($nfp, $nfn) * [pitch 0.13] / 2.0 + 0.15}]
    set x [expr {$x + $half + 0.45}]
    set gx [inverter $pname $nname $x $wp $nfp $wn $nfn]
    drive $from $gx
    set from [expr {[column $x 0.13 $nfp [expr {$nfp == 1 ? 0 : $nfp - 1}]] - 0.1}]
    set right [expr {$x + $half}]
    set x [expr {$right + 0.5}]
}
set out_right [expr {[column [expr {$right - $half}] 0.13 16 15] + 0.1}]
set port_box(clk_out) [list [expr {$out_right - 0.3}] [expr {$join_y - 0.15}] $out_right [expr {$join_y + 0.15}] m2]

# Power-down block right of the buffer: the pd_b inverter, then the pg
# pull-up over the n_starve pull-down, both gated from one jumper column
set x [expr {$right + 0.5 + 0.405 + 0.45}]
set gx [inverter mppdb mnpdb $x 1.0 1 0.5 1]
stack $gx [mid $rail(pd)] 1 3
set pd_b_x [column $x 0.13 1 0]
rect m2 [expr {$pd_b_x - 0.1}] [mid $rail(pd_b)] [expr {$pd_b_x + 0.1}] [expr {$nmos_bottom + 0.4}]
via via2 $pd_b_x [mid $rail(pd_b)]
set x [expr {$x + 0.405 + 0.6 + 0.45 + 0.405}]
mos mppgoff pmos $x [origin_for_bottom $pmos_bottom 1.0 bottom] 1.0 0.13 1 bottom 0 100
mos mnnsoff nmos $x [origin_for_bottom $nmos_bottom 1.0 top] 1.0 0.13 1 top 0 100
set drain_x [column $x 0.13 1 0]
set source_x [column $x 0.13 1 1]
set gx [expr {$x - 0.955}]

# Sources to the rails, drains to pg and n_starve
rect m1 [expr {$source_x - 0.13}] [expr {$pmos_bottom + 0.9}] [expr {$source_x + 0.13}] [mid $rail(vdd)]
rect m1 [expr {$source_x - 0.13}] $vss_y [expr {$source_x + 0.13}] [expr {$nmos_bottom + 0.1}]
rect m1 [expr {$drain_x - 0.15}] [expr {$pmos_bottom + 0.1}] [expr {$drain_x + 0.15}] [expr {$pmos_bottom + 1.15}]
rect m2 [expr {$drain_x - 0.1}] [mid $rail(pg)] [expr {$drain_x + 0.1}] [expr {$pmos_bottom + 0.1}]
via via2 $drain_x [mid $rail(pg)]
rect m1 [expr {$drain_x - 0.15}] [expr {$nmos_bottom - 0.15}] [expr {$drain_x + 0.15}] [expr {$nmos_bottom + 0.9}]
rect m2 [expr {$drain_x - 0.1}] [expr {$nmos_bottom + 0.9}] [expr {$drain_x + 0.1}] [mid $rail(n_starve)]
via via2 $drain_x [mid $rail(n_starve)]

# pd_b from the inverter's strap up to the pull-up's gate row
set gy [gate_row [origin_for_bottom $pmos_bottom 1.0 bottom] 1.0 bottom]
rect m2 $pd_b_x [expr {$join_y - 0.15}] $gx [expr {$join_y + 0.15}]
via via1 $gx $join_y
rect m1 [expr {$gx - 0.15}] [expr {$join_y - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] $drain_x [expr {$gy + 0.08}]

# pd from its line down to the pull-down's gate row
set gy [gate_row [origin_for_bottom $nmos_bottom 1.0 top] 1.0 top]
stack $gx [mid $rail(pd)] 1 3
rect m1 [expr {$gx - 0.15}] [expr {[mid $rail(pd)] - 0.15}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.08}] $drain_x [expr {$gy + 0.08}]
set buffer_right [expr {$x + 0.405 + 0.6}]

# Ties, well and rails under the buffer
set vss_y [mid $rail(vss_top)]
set vdd_y [mid $rail(vdd)]
ptap_row $buffer_left $buffer_right $vss_y
rect nwell $buffer_left [expr {$pmos_bottom - 0.6}] $buffer_right [lindex $rail(vdd) 1]
ntap_row $buffer_left [expr {$buffer_right - 0.3}] $vdd_y
for {set x [expr {$buffer_left + 0.6}]} {$x < $buffer_right - 0.5} {set x [expr {$x + 1.5}]} {
    stack $x $vss_y 1 3
    stack $x $vdd_y 1 3
}

# Join the two vss rails at both ends of the ring, outside the tracks' span,
# so that the band switches' sources reach vss through metal
foreach x [list 0.35 [expr {3 * $stage_pitch - 0.6}]] {
    foreach y [list [mid $rail(vss_bot)] [mid $rail(vss_top)]] { stack $x $y 3 4 }
    rect m4 [expr {$x - 0.2}] [mid $rail(vss_bot)] [expr {$x + 0.2}] [mid $rail(vss_top)]
}

# Bias section
# ring_bias sits right of the buffer with its vdd pin on the vdd rail. A
# line that meets its pin's height runs straight in on Metal3; the others
# step through the gap on one Metal4 vertical each.
set bias_left [expr {$buffer_right + 4.0}]
draw_ring_bias
load injected_ring
set bias_y [expr {[lindex $rail(vdd) 0] - [lindex $bias_pin(vdd) 1]}]
box values $bias_left $bias_y $bias_left $bias_y
getcell ring_bias child 0 0 parent $bias_left $bias_y
identify xbias
foreach name [array names bias_pin] {
    lassign $bias_pin($name) x1 y1 x2 y2
    set pin($name) [list [expr {$bias_left + $x1}] [expr {$bias_y + $y1}] [expr {$bias_left + $x2}] [expr {$bias_y + $y2}]]
}

# Line, its rail, Metal4 width and distance of the step from the block
foreach {name line width step} {vdd vdd 2.0 1.0 pg pg 0.4 1.0 n_starve n_starve 0.4 1.0 vss vss_top 1.5 2.6} {
    lassign $rail($line) ly1 ly2
    lassign $pin($name) px1 py1 px2 py2
    set into [expr {$bias_left + 0.3}]
    if {min($ly2, $py2) - max($ly1, $py1) >= 0.3} {
        rect m3 0 $ly1 $into $ly2
        continue
    }
    set x [expr {$bias_left - $step}]
    set half [expr {$width / 2.0}]
    set y1 [mid $rail($line)]
    set y2 [expr {($py1 + $py2) / 2.0}]
    rect m3 0 $ly1 [expr {$x + $half}] $ly2
    rect m3 [expr {$x - $half}] $py1 $into $py2
    rect m4 [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
    foreach {y h} [list $y1 [expr {($ly2 - $ly1) / 2.0}] $y2 [expr {($py2 - $py1) / 2.0}]] {
        set h [expr {min($h, 1.0) - 0.05}]
        rect via3 [expr {$x - $half + 0.05}] [expr {$y - $h}] [expr {$x + $half - 0.05}] [expr {$y + $h}]
    }
}

# pd across the whole cell into the bias section. pd_b from its inverter
# steps down the gap to the power-down switches under the bias section.
lassign $pin(pd) px1 py1 px2 py2
rect m3 0 [lindex $rail(pd) 0] $px2 [lindex $rail(pd) 1]
set port_box(pd) [list 0 [lindex $rail(pd) 0] 0.3 [lindex $rail(pd) 1] m3]
set x [expr {$bias_left - 0.5}]
rect m3 $pd_b_x [lindex $rail(pd_b) 0] [expr {$x + 0.2}] [lindex $rail(pd_b) 1]
via via3 $x [mid $rail(pd_b)]
lassign $pin(pd_b) px1 py1 px2 py2
rect m4 [expr {$x - 0.2}] $py1 [expr {$x + 0.2}] [expr {[mid $rail(pd_b)] + 0.2}]

# Ports over the block's own pins
foreach name {v_int v_prop i_ring} {
    lassign $pin($name) x1 y1 x2 y2
    rect m3 $x1 $y1 [expr {$x1 + 0.6}] $y2
    set port_box($name) [list $x1 $y1 [expr {$x1 + 0.6}] $y2 m3]
}

# Ports on metal, in the schematic's order
foreach {name line} {band3 band3 band2 band2 band1 band1 band0 band0 n_starve n_starve pg pg vdd vdd vss vss_top} {
    set port_box($name) [list 0 [lindex $rail($line) 0] 0.3 [lindex $rail($line) 1] m3]
}
set index 0
foreach name {v_int v_prop i_ring band3 band2 band1 band0 pulse x0 x1 x2 n_starve pg clk_out pd vdd vss} {
    incr index
    if {![info exists port_box($name)]} { continue }
    lassign $port_box($name) x1 y1 x2 y2 layer
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

gds write build/gds/injected_ring.gds
quit -noprompt
