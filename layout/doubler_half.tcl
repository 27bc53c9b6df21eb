# doubler_half layout

set out_dir [file normalize $env(LAYOUT_DIR)]
file mkdir $out_dir/mag
cd $out_dir/mag

# Device sizes
# Each leaf cell keeps its sizes here, one row a device: name, model, w, l, fingers,
# drain, gate, source, body. The schematics in xschem/ are the reference. Devices are placed
# left to right in this order, with the first-named terminal of each on the left, so Mfloor
# (160 um long) ends with its latch side next to the rest of the stage.
set lower_devices {
    Mfloor    hv_pmos 0.3  160  1 vin   vss   lat   vin
    Mkeep     lv_pmos 0.3  0.13 1 lat   latb  a     vin
    Msense_p  lv_pmos 0.25 0.3  1 latb  lat   vin   vin
    Mring_p   lv_pmos 4    0.13 2 out   latb  vin   vin
    Mstarve   lv_pmos 1.32 4    1 lat   vctr  a     vin
    Mcharge   lv_pmos 1    0.13 1 a     in    vin   vin
    Mdrv_p    lv_pmos 16   0.13 8 bot   out   vin   vin
    Mnor_p1   lv_pmos 4    0.13 2 nor1  in    vin   vin
    Mnor_p2   lv_pmos 4    0.13 2 ndrv  bot   nor1  vin
    Mnand_p1  lv_pmos 2    0.13 1 pdrv  in    vin   vin
    Mnand_p2  lv_pmos 1    0.13 1 pdrv  bot   vin   vin
    Mreset    lv_nmos 1    0.13 1 lat   in    vss   vss
    Msense_n  lv_nmos 0.35 0.3  1 latb  lat   vss   vss
    Mring_n   lv_nmos 2    0.13 1 out   latb  vss   vss
    Mdrv_n    lv_nmos 8    0.13 4 bot   out   vss   vss
    Mnor_n1   lv_nmos 2    0.13 1 ndrv  in    vss   vss
    Mnor_n2   lv_nmos 0.5  0.13 1 ndrv  bot   vss   vss
    Mnand_n1  lv_nmos 2    0.13 1 pdrv  in    nand1 vss
    Mnand_n2  lv_nmos 2    0.13 1 nand1 bot   vss   vss
}
# name, w, l, top plate, bottom plate
set lower_caps {
    Ctime 7.5 7.5 lat vss
}
set lower_ports {in vctr out lat bot ndrv pdrv vin vss}

set upper_devices {
    Mswitch_n hv_nmos 16   0.45 4 top   gn    vin   vss
    Mclamp_n1 hv_nmos 1.5  0.45 1 gn    gnb   vin   vss
    Mclamp_n2 hv_nmos 1.5  0.45 1 gnb   gn    vin   vss
    Mswitch_p hv_pmos 20   0.45 4 vout  gp    top   well
    Mwell_top hv_pmos 0.5  0.45 1 well  vout  top   well
    Mwell_out hv_pmos 0.5  0.45 1 well  top   vout  well
    Mclamp_p1 hv_pmos 1.5  0.45 1 gp    gpb   vout  vout
    Mclamp_p2 hv_pmos 1.5  0.45 1 gpb   gp    vout  vout
}
set upper_caps {
    Cboot_n  11.5 11.5 gn  ndrv
    Cboot_nb 4    4    gnb ndrvb
    Cboot_p  13   13   gp  pdrv
    Cboot_pb 6    6    gpb pdrvb
}
set upper_ports {top ndrv ndrvb pdrv pdrvb vin vout vss}

set phase_devices {
    Mcharge  lv_pmos 1   0.13 1 vin   in    a     vin
    Mstarve  lv_pmos 0.66 4   1 a     vctr  ramp  vin
    Msense_p lv_pmos 0.3 0.72 1 snap  ramp  vin   vin
    Mkeep    lv_pmos 0.3 0.13 1 ramp  snap  a     vin
    Mbuffer_p lv_pmos 0.6 0.13 1 snapb snap vin   vin
    Mphase_p lv_pmos 1   0.13 1 drive snapb vin   vin
    Mreset   lv_nmos 0.5 0.13 1 vss   in    ramp  vss
    Msense_n lv_nmos 0.42 0.72 1 snap ramp  vss   vss
    Mbuffer_n lv_nmos 0.3 0.13 1 snapb snap vss   vss
    Mphase_n lv_nmos 1   0.13 1 drive snapb vss   vss
}
set phase_caps {
    Cramp 3.6 3.6 ramp vss
}
set phase_ports {in vctr drive vin vss}

# The DC blocks stand apart from their phase inverter, at the latch node they kick:
# each column holds the next-stage block of phase k-1 and the third-stage block of phase k+2.
set block_size 1.84

set flying_size 63.2
set decap_size 57.7

# Wiring pitches in um
set track_pitch 0.6
set track_width 0.3
set link_pitch 0.8

# Paint helpers
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Place one via with landing pads on both metals
proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    paint_rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_net {layer x y name} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Generate one kit device and read back its geometry
proc generate {gencell parameters} {
    global generated
    set key "$gencell $parameters"
    if {[info exists generated($key)]} {return $generated($key)}
    set parameters [magic::gencell_defaults $gencell sg13g2 $parameters]
    set parameters [sg13g2::${gencell}_check $parameters]
    set name [magic::gencell_makecell sg13g2::$gencell {*}$parameters]
    writeall force $name
    set scale 0.01
    set section ""
    set bounds {1e9 1e9 -1e9 -1e9}
    set contacts {}
    set gates {}
    set handle [open $name.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {$section eq "checkpaint"} continue
        set rect [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        lassign $bounds bx1 by1 bx2 by2
        set bounds [list [expr {min($bx1, [lindex $rect 0])}] [expr {min($by1, [lindex $rect 1])}] \
            [expr {max($bx2, [lindex $rect 2])}] [expr {max($by2, [lindex $rect 3])}]]
        if {[regexp {^(hv)?[np]diffc$} $section]} {lappend contacts $rect}
        if {$section eq "polycont"} {lappend gates $rect}
    }
    close $handle
    set generated($key) [dict create name $name bounds $bounds \
        contacts [lsort -real -index 0 $contacts] gates [lsort -real -index 0 $gates]]
    return $generated($key)
}

# Place a MIM capacitor by its Metal5 plate's lower left corner
# Both plates come down to Metal4 pads below the plate, at the given offsets from its left edge:
# the bottom plate through a Metal5 tab, the top plate through a TopMetal1 tab and TopVia1.
# The offsets must differ by 0.6 um or more, or the two Metal4 drops would touch.
proc place_cap {instance w l x plate_bottom bottom_offset top_offset} {
    set geometry [generate cap_cmim [list w $w l $l wmin 1.14 lmin 1.14 wmax 75 lmax 75]]
    lassign [dict get $geometry bounds] bx1 by1 bx2 by2
    getcell [dict get $geometry name] child 0 0 parent [um [expr {$x - $bx1}]] [um [expr {$plate_bottom - $by1}]]
    identify $instance

    # Keep Via4 0.81 um from the MIM
    set bottom_x [expr {$x + $bottom_offset}]
    set bottom_y [expr {$plate_bottom - 0.6}]
    paint_rect metal5 [expr {$bottom_x - 0.3}] [expr {$plate_bottom - 1.0}] [expr {$bottom_x + 0.3}] [expr {$plate_bottom + 0.6}]
    via 4 $bottom_x $bottom_y

    set top_x [expr {$x + $top_offset}]
    set pad_y [expr {$plate_bottom - 1.7}]
    set top_y [expr {$pad_y - 0.75}]
    paint_rect metal6 [expr {$top_x - 0.82}] [expr {$pad_y - 0.82}] [expr {$top_x + 0.82}] [expr {$plate_bottom + 0.9}]
    paint_rect metal5 [expr {$top_x - 0.41}] [expr {$pad_y - 1.0}] [expr {$top_x + 0.41}] [expr {$pad_y + 0.41}]
    paint_rect via5 [expr {$top_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$top_x + 0.31}] [expr {$pad_y + 0.31}]
    via 4 $top_x $top_y
    return [list $bottom_x $bottom_y $top_x $top_y [expr {$x + $bx2 - $bx1}] [expr {$plate_bottom + $by2 - $by1}]]
}

# Leaf cell drawing
# Devices sit in two rows, PMOS above NMOS. Every terminal leaves its device on Metal2 and
# lands on a Metal3 track in a channel beside the row: gates and body taps on the outer side,
# drains and sources on the inner side. Nets that meet in more than one channel, and every
# port, are joined by a vertical Metal4 link.
proc add_net {name net} {
    upvar $name nets
    if {$net ni $nets} {lappend nets $net}
}

# Offsets of a channel's tracks from its row, with extra clearance beside sensitive nets
proc track_offsets {nets clearance} {
    global track_pitch
    set offsets {}
    set offset 0.6
    set previous ""
    foreach net $nets {
        if {$previous ne ""} {
            set space $track_pitch
            foreach neighbour [list $previous $net] {
                if {[dict exists $clearance $neighbour]} {
                    set space [expr {max($space, [dict get $clearance $neighbour])}]
                }
            }
            set offset [expr {$offset + $space}]
        }
        lappend offsets $offset
        set previous $net
    }
    return $offsets
}

proc draw_leaf {cell devices caps ports {settings {}}} {
    global track_pitch track_width link_pitch
    set settings [dict merge {start_after "" link_order {} exits {} clearance {} near {}} $settings]
    cellname create $cell
    load $cell
    select top cell
    set gap 0.6

    # Generate the devices and sort their nets into channels
    set rows [dict create p {} n {}]
    foreach channel {pinner ninner pgate ngate} {set nets($channel) {}}
    set bodies(p) {}
    set bodies(n) {}
    foreach {name model w l fingers drain gate source body} $devices {
        set side [string index [lindex [split $model _] 1] 0]
        set topc [expr {$side eq "p" ? 1 : 0}]
        set options [list w [expr {$w / $fingers}] l $l nf $fingers topc $topc botc [expr {1 - $topc}] viagate 0]
        # A gate contact along the whole of a long, narrow gate runs into the dog-bone
        # drain and source pads, so it is kept to the middle half.
        if {$w / $fingers < 0.3} {lappend options polycov 50}
        set geometry [generate sg13_$model $options]
        dict set geometry nets [list $drain $gate $source $body]
        dict set geometry instance X$name
        dict set geometry hv [string match hv_* $model]
        dict lappend rows $side $geometry
        add_net nets(${side}inner) $drain
        add_net nets(${side}inner) $source
        add_net nets(${side}gate) $gate
        add_net bodies($side) $body
    }
    # Track 0 is nearest the row: the nets named near come first, the body tracks last, by the taps
    set near [dict get $settings near]
    foreach channel {pinner ninner pgate ngate} {
        set ordered {}
        foreach net [concat $near $nets($channel)] {
            if {$net in $nets($channel)} {add_net ordered $net}
        }
        set nets($channel) $ordered
    }
    foreach side {p n} {
        set gates {}
        foreach net $nets(${side}gate) {
            if {$net ni $bodies($side)} {lappend gates $net}
        }
        set nets(${side}gate) [concat $gates [lreverse $bodies($side)]]
    }

    # A capacitor plate drops onto the nearest channel that has its net
    set cap_channels {}
    foreach {name w l top bottom} $caps {
        foreach net [list $bottom $top] {
            set found ninner
            foreach channel {pgate pinner ninner ngate} {
                if {$net in $nets($channel)} {set found $channel; break}
            }
            add_net nets($found) $net
            lappend cap_channels $found
        }
    }

    set clearance [dict get $settings clearance]
    set base(p) 0.0
    foreach net $nets(pinner) offset [track_offsets $nets(pinner) $clearance] {
        set track_y(pinner,$net) [expr {$base(p) - $offset}]
        set low [expr {$base(p) - $offset}]
    }
    set offsets [track_offsets $nets(ninner) $clearance]
    set base(n) [expr {$low - 0.9 - [lindex $offsets end]}]
    foreach net $nets(ninner) offset $offsets {
        set track_y(ninner,$net) [expr {$base(n) + $offset}]
    }

    # Place the rows; the NMOS row and the links may start after a given PMOS device
    set placed {}
    set right 0
    set extent(p) -1e9
    set extent(n) 1e9
    set start 0.0
    foreach side {p n} {
        set x [expr {$side eq "p" ? 0.0 : $start}]
        set previous_body ""
        foreach geometry [dict get $rows $side] {
            lassign [dict get $geometry bounds] bx1 by1 bx2 by2
            set body "[lindex [dict get $geometry nets] 3] [dict get $geometry hv]"
            if {$previous_body ne "" && $body ne $previous_body} {
                set x [expr {$x + 2.0}]
            }
            set previous_body $body
            set origin_x [expr {$x - $bx1}]
            set origin_y [expr {$side eq "p" ? $base(p) - $by1 : $base(n) - $by2}]
            getcell [dict get $geometry name] child 0 0 parent [um $origin_x] [um $origin_y]
            identify [dict get $geometry instance]
            dict set geometry dx $origin_x
            dict set geometry dy $origin_y
            dict set geometry side $side
            lappend placed $geometry
            if {$side eq "p"} {
                set extent(p) [expr {max($extent(p), $by2 + $origin_y)}]
            } else {
                set extent(n) [expr {min($extent(n), $by1 + $origin_y)}]
            }
            set x [expr {$x + $bx2 - $bx1 + $gap}]
            if {[dict get $geometry instance] eq "X[dict get $settings start_after]"} {
                set start $x
            }
        }
        set right [expr {max($right, $x)}]
    }
    foreach net $nets(pgate) offset [track_offsets $nets(pgate) $clearance] {
        set track_y(pgate,$net) [expr {$extent(p) + $offset}]
        set tap_y(p) [expr {$extent(p) + $offset + 1.0}]
    }
    foreach net $nets(ngate) offset [track_offsets $nets(ngate) $clearance] {
        set track_y(ngate,$net) [expr {$extent(n) - $offset}]
        set tap_y(n) [expr {$extent(n) - $offset - 1.0}]
    }

    # Draw the stubs from the terminals
    set spans [dict create]
    foreach geometry $placed {
        set side [dict get $geometry side]
        set dx [dict get $geometry dx]
        set dy [dict get $geometry dy]
        lassign [dict get $geometry nets] drain gate source body
        set index 0
        foreach rect [dict get $geometry contacts] {
            lassign $rect x1 y1 x2 y2
            set net [expr {$index % 2 == 0 ? $drain : $source}]
            set x [expr {($x1 + $x2) / 2 + $dx}]
            set from [expr {($side eq "p" ? $y1 + 0.1 : $y2 - 0.1) + $dy}]
            set y $track_y(${side}inner,$net)

            # Grow small contact pads to the Metal1 minimum area
            if {$y2 - $y1 < 0.3} {
                if {$side eq "p"} {
                    paint_rect metal1 [expr {$x - 0.13}] [expr {$y1 + $dy - 0.25}] [expr {$x + 0.13}] [expr {$y2 + $dy}]
                } else {
                    paint_rect metal1 [expr {$x - 0.13}] [expr {$y1 + $dy}] [expr {$x + 0.13}] [expr {$y2 + $dy + 0.25}]
                }
            }
            paint_rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$y + ($side eq "p" ? -0.15 : 0.15)}]
            via 2 $x $y
            dict lappend spans ${side}inner,$net $x
            incr index
        }
        set gate_rects [dict get $geometry gates]
        foreach rect $gate_rects {
            lassign $rect x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2 + $dx}]
            set edge [expr {($side eq "p" ? $y2 : $y1) + $dy}]
            set from [expr {$edge + ($side eq "p" ? 0.45 : -0.45)}]
            set y $track_y(${side}gate,$gate)

            # Lift the gate via clear of the drain and source vias
            paint_rect metal1 [expr {$x - 0.1}] $edge [expr {$x + 0.1}] $from
            via 1 $x $from
            paint_rect metal2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$y + ($side eq "p" ? 0.15 : -0.15)}]
            via 2 $x $y
            dict lappend spans ${side}gate,$gate $x
        }

        # Join the gate pads of a multi-finger device on Metal1
        if {[llength $gate_rects] > 1} {
            lassign [lindex $gate_rects 0] x1 y1
            lassign [lindex $gate_rects end] - - x2 y2
            paint_rect metal1 [expr {$x1 + $dx - 0.09}] [expr {$y1 + $dy - 0.025}] \
                [expr {$x2 + $dx + 0.09}] [expr {$y2 + $dy + 0.025}]
        }
    }

    # Draw the taps and wells, one stretch for each run of devices on the same body
    set groups {}
    foreach geometry $placed {
        set side [dict get $geometry side]
        set body [lindex [dict get $geometry nets] 3]
        lassign [dict get $geometry bounds] bx1 by1 bx2 by2
        set dx [dict get $geometry dx]
        set dy [dict get $geometry dy]
        set last [lindex $groups end]
        if {$last ne "" && [lindex $last 0] eq $side && [lindex $last 1] eq $body
            && [lindex $last 5] == [dict get $geometry hv]} {
            lassign $last - - x1 - low
            set groups [lreplace $groups end end [list $side $body $x1 [expr {$bx2 + $dx}] [expr {min($low, $by1 + $dy)}] [dict get $geometry hv]]]
        } else {
            lappend groups [list $side $body [expr {$bx1 + $dx}] [expr {$bx2 + $dx}] [expr {$by1 + $dy}] [dict get $geometry hv]]
        }
    }
    foreach group $groups {
        lassign $group side body x1 x2 low hv
        set prefix [expr {$hv ? "hv" : ""}]
        set y $tap_y($side)
        set kind [expr {$side eq "p" ? "nsubdiff" : "psubdiff"}]
        paint_rect $prefix$kind $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        paint_rect ${prefix}${kind}cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
        paint_rect metal1 [expr {$x1 + 0.02}] [expr {$y - 0.15}] [expr {$x2 - 0.02}] [expr {$y + 0.15}]
        set track $track_y(${side}gate,$body)
        for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
            via 1 $x $y
            paint_rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $track
            via 2 $x $track
            dict lappend spans ${side}gate,$body $x
        }
        if {$side eq "p"} {
            set margin [expr {$hv ? 0.62 : 0.31}]
            paint_rect nwell [expr {$x1 - $margin}] $low [expr {$x2 + $margin}] [expr {$y + 0.25 + $margin}]
        }
    }

    # Link slots: a column left of the cell, or one starting after a given device
    set named_links [dict get $settings link_order]
    if {[dict get $settings start_after] ne ""} {
        set link_x [expr {$start + 0.3}]
        set link_step $link_pitch
    } else {
        set link_x -1.0
        set link_step [expr {-$link_pitch}]
    }

    # Place the capacitors above the PMOS taps. When the links start inside the cell, the
    # capacitors end left of them, the last top-plate drop one link pitch from the first link.
    set cap_x 0.0
    if {$link_step > 0} {
        set cap_x [expr {$link_x - $link_pitch + 0.45}]
        foreach {name w l top bottom} $caps {set cap_x [expr {$cap_x - $w - 1.2 - 2.5}]}
        set cap_x [expr {$cap_x + 1.2 + 2.5}]
    }
    set cap_top $tap_y(p)
    set index 0
    foreach {name w l top bottom} $caps {
        set plate_bottom [expr {$tap_y(p) + 3.2}]
        set top_offset [expr {0.6 + $w / 2}]
        if {$link_step > 0} {set top_offset [expr {$w - 0.45}]}
        lassign [place_cap X$name $w $l $cap_x $plate_bottom 0.3 $top_offset] bottom_x bottom_y top_x top_y plate_right plate_top
        set cap_top [expr {max($cap_top, $plate_top)}]
        foreach net [list $bottom $top] x [list $bottom_x $top_x] y [list $bottom_y $top_y] \
            channel [lrange $cap_channels $index [expr {$index + 1}]] {
            set track $track_y($channel,$net)
            paint_rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$track + ($track < $y ? -0.15 : 0.15)}]
            via 3 $x $track
            dict lappend spans $channel,$net $x
        }
        incr index 2
        set cap_x [expr {$plate_right + 2.5}]
    }
    set right [expr {max($right, $cap_x)}]

    # Join the channels and bring the ports out on Metal4
    set cell_top [expr {max($tap_y(p) + 1.0, $cap_top + 0.5)}]
    set cell_bottom [expr {$tap_y(n) - 1.0}]
    set all_nets $named_links
    foreach key [lsort [dict keys $spans]] {add_net all_nets [lindex [split $key ,] 1]}
    set exits [dict get $settings exits]
    set index 0
    set pins [dict create]
    foreach net $all_nets {
        set keys [dict keys $spans *,$net]
        if {[llength $keys] < 2 && $net ni $ports} continue
        set x [expr {$link_x + $index * $link_step}]
        incr index
        set low 1e9
        set high -1e9
        foreach key $keys {
            set y $track_y($key)
            via 3 $x $y
            dict lappend spans $key $x
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
        if {$net in $ports} {
            set edges [expr {[dict exists $exits $net] ? [dict get $exits $net] : {top bottom}}]
            if {"top" in $edges} {set high [expr {$cell_top - 0.15}]}
            if {"bottom" in $edges} {set low [expr {$cell_bottom + 0.15}]}
            label_net metal4 $x [expr {"top" in $edges ? $cell_top - 0.3 : $cell_bottom + 0.3}] $net
            dict set pins $net $x
        }
        paint_rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    }

    # Draw the tracks
    dict for {key xs} $spans {
        set y $track_y($key)
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.6)}]
        paint_rect metal3 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
    }

    select top cell
    lassign [select bbox] left bottom right top
    return [dict create pins $pins top $cell_top bottom $cell_bottom left $left right $right]
}

# Cell procedures
proc lower_stage {} {
    global lower_devices lower_caps lower_ports
    # The latch node sets the ring's timing, so its tracks are short and kept clear of others
    set settings {
        start_after Mfloor
        link_order {lat vss latb a in out vctr bot ndrv pdrv vin}
        exits {lat bottom}
        clearance {lat 1.5}
        near {latb lat}
    }
    return [draw_leaf lower_stage $lower_devices $lower_caps $lower_ports $settings]
}

proc upper_stage {} {
    global upper_devices upper_caps upper_ports
    set settings {exits {top top ndrv bottom ndrvb bottom pdrv bottom pdrvb bottom vin bottom vout bottom vss bottom}}
    return [draw_leaf upper_stage $upper_devices $upper_caps $upper_ports $settings]
}

proc phase_inverter {} {
    global phase_devices phase_caps phase_ports
    # The ramp's capacitance sets when the kick lands, so its tracks are nearest the rows
    set settings {
        link_order {ramp drive in vctr a vin vss}
        exits {in bottom vctr bottom drive bottom vin bottom vss bottom}
        near {ramp}
    }
    return [draw_leaf phase_inverter $phase_devices $phase_caps $phase_ports $settings]
}

# Half cell
# The stages stand in columns: lower stage at the bottom, then a bus of Metal3 tracks, then the
# phase inverter and the upper stage, then the flying capacitor, with the decaps on top. Leaf
# ports reach the bus on Metal4. The supplies and VCTR cross the whole width, so either side can
# reach them once the half is mirrored. The synchronizer ports and clk leave by the bottom edge in
# their own stage's column, where the mirrored half's partners face them.
set stage_order {0 4 1 3 2}

proc node {k} {
    return [expr {$k == 0 ? "clk" : "ring$k"}]
}

proc bus_attach {net x edge} {
    global bus
    dict lappend bus $net [list $x $edge]
}

proc doubler_half {leaves} {
    global flying_size decap_size block_size stage_order bus
    set wide_ports {vin vout vctr vss}
    cellname create doubler_half
    load doubler_half
    set bus [dict create]

    set lower [dict get $leaves lower_stage]
    set upper [dict get $leaves upper_stage]
    set phase [dict get $leaves phase_inverter]
    set phase_x 14.0
    set lane_x [expr {$phase_x + [dict get $phase right] - [dict get $phase left] + 1.2}]
    set upper_x [expr {$lane_x + 1.3}]
    set pitch [expr {max($upper_x + [dict get $upper right] - [dict get $upper left], \
        4.0 + [dict get $lower right] - [dict get $lower left]) + 1.5}]

    # Bus tracks, bottom up, each with its width and the space below it
    # The synchronizer outputs are the other half's latch nodes, so their track is lowest,
    # nearest the bottom edge and shielded by vss. Ring node and phase drive tracks keep 1.5 um
    # apart, because each pair switches at different times and its coupling is load on both.
    set levels {sync_out 0.3 0.45 vss 1.0 0.6 vin 1.0 0.45 vout 1.0 0.45 vctr 0.3 0.45 clk 0.3 1.5
        ring1 0.3 1.5 ring2 0.3 1.5 ring3 0.3 1.5 ring4 0.3 1.5 bot 0.3 1.5 ndrv 0.3 0.45 pdrv 0.3 0.45
        drive0 0.3 1.5 drive1 0.3 1.5 drive2 0.3 1.5 drive3 0.3 1.5 drive4 0.3 1.5}
    set y 1.0
    set previous 0
    foreach {level width space} $levels {
        set y [expr {$y + $previous / 2 + $space + $width / 2}]
        set level_y($level) $y
        set level_width($level) $width
        set previous $width
    }
    set bus_top [expr {$y + $previous / 2 + 1.0}]
    set block_bottom [expr {$level_y(vss) + 3.0}]
    set upper_y [expr {$bus_top - [dict get $upper bottom]}]
    set phase_y [expr {$bus_top - [dict get $phase bottom]}]
    set row_top [expr {max($upper_y + [dict get $upper top], $phase_y + [dict get $phase top])}]
    set lower_y [expr {-[dict get $lower top]}]
    set bottom [expr {$lower_y + [dict get $lower bottom]}]

    # Place the stages in folded order, so no ring node spans more than two columns
    for {set k 0} {$k < 5} {incr k} {
        set column [expr {[lsearch $stage_order $k] * $pitch}]
        # Mirror the lower stage, so that Mfloor runs to the right and the stage's pins stand at
        # the column's left, under the upper stage and the phase inverter
        set x [expr {$column + 4.0 - [dict get $lower left]}]
        getcell lower_stage child 0 0 parent [um $x] [um $lower_y]
        identify xlower$k
        sideways
        set mirror [expr {$x + [dict get $lower left] + [dict get $lower right]}]
        set nets [dict create in [node [expr {($k + 4) % 5}]] out [node $k] \
            bot bot$k ndrv ndrv$k pdrv pdrv$k vctr vctr vin vin vss vss]
        dict for {pin net} $nets {bus_attach $net [expr {$mirror - [dict get $lower pins $pin]}] 0.0}

        # The latch node is a port at the bottom end of its pin
        set pin_x [expr {$mirror - [dict get $lower pins lat]}]
        paint_rect metal4 [expr {$pin_x - 0.15}] $bottom [expr {$pin_x + 0.15}] [expr {$bottom + 1.0}]
        label_net metal4 $pin_x [expr {$bottom + 0.3}] sync_in$k

        set x [expr {$column + $phase_x - [dict get $phase left]}]
        getcell phase_inverter child 0 0 parent [um $x] [um $phase_y]
        identify xphase$k
        set nets [dict create in [node [expr {($k + 4) % 5}]] vctr vctr drive drive$k vin vin vss vss]
        dict for {pin net} $nets {bus_attach $net [expr {$x + [dict get $phase pins $pin]}] $bus_top}

        # DC blocks into latch k of the other half, from phases k-1 and k+2, over the bus
        set block_x [expr {$column + 5.0}]
        foreach {name source} [list next [expr {($k + 4) % 5}] third [expr {($k + 2) % 5}]] {
            lassign [place_cap xblock_${name}$k $block_size $block_size $block_x $block_bottom \
                0.3 [expr {0.6 + $block_size / 2}]] bottom_x bottom_y top_x top_y block_right
            bus_attach drive$source $bottom_x $bottom_y
            bus_attach sync_out$k $top_x $top_y
            set block_x [expr {$block_right + 2.5}]
        }

        # Synchronizer output and ring node down to the bottom edge beside the lower stage.
        # Every ring node gets the same lane, though only clk is a port, to keep the nodes alike.
        bus_attach sync_out$k [expr {$column + 1.5}] $bottom
        label_net metal4 [expr {$column + 1.5}] [expr {$bottom + 0.3}] sync_out$k
        bus_attach [node $k] [expr {$column + 3.3}] $bottom
        if {$k == 0} {label_net metal4 [expr {$column + 3.3}] [expr {$bottom + 0.3}] clk}

        # Shield the other half's latch node from this column's ring node with a vss lane. Ring node
        # k rises as latch k crosses its threshold, so in phase any coupling between the two lanes
        # kicks the other half's latch k up just before it trips and pulls the halves together.
        bus_attach vss [expr {$column + 2.4}] $bottom

        set x [expr {$column + $upper_x - [dict get $upper left]}]
        getcell upper_stage child 0 0 parent [um $x] [um $upper_y]
        identify xupper$k
        set nets [dict create ndrv ndrv$k ndrvb bot$k pdrv pdrv$k pdrvb bot$k vin vin vout vout vss vss]
        dict for {pin net} $nets {bus_attach $net [expr {$x + [dict get $upper pins $pin]}] $bus_top}

        # Flying capacitor: top plate straight up from the switch, bottom plate up its own lane
        set top_x [expr {$x + [dict get $upper pins top]}]
        set bottom_x [expr {$column + $lane_x}]
        set plate_x [expr {$column + 5.0}]
        set plate_bottom [expr {$row_top + 3.5}]
        lassign [place_cap xfly$k $flying_size $flying_size $plate_x $plate_bottom \
            [expr {$bottom_x - $plate_x}] [expr {$top_x - $plate_x}]] - bottom_y - top_y - fly_top
        paint_rect metal4 [expr {$top_x - 0.15}] [expr {$upper_y + [dict get $upper top] - 0.3}] [expr {$top_x + 0.15}] $top_y
        paint_rect metal4 [expr {$bottom_x - 0.15}] $bus_top [expr {$bottom_x + 0.15}] $bottom_y
        bus_attach bot$k $bottom_x $bus_top
    }
    set right [expr {5 * $pitch}]

    # Output decaps, fed up lanes in the gaps between the columns
    set plate_bottom [expr {$fly_top + 3.5}]
    for {set k 0} {$k < 4} {incr k} {
        set column [expr {$k * $pitch}]
        lassign [place_cap xdecap$k $decap_size $decap_size [expr {$column + 0.2}] $plate_bottom 0.3 2.3] \
            bottom_x bottom_y top_x top_y - decap_top
        paint_rect metal4 [expr {$bottom_x - 0.15}] $bus_top [expr {$bottom_x + 0.15}] $bottom_y
        paint_rect metal4 [expr {$top_x - 0.15}] $bus_top [expr {$top_x + 0.15}] $top_y
        bus_attach vss $bottom_x $bus_top
        bus_attach vout $top_x $bus_top
    }

    # Repeat the lanes' stubs inside the bus in the last column, so every synchronizer lane
    # has the same neighbours
    bus_attach vss [expr {4 * $pitch + 0.5}] $bus_top
    bus_attach vout [expr {4 * $pitch + 2.5}] $bus_top

    # Give every ring node track, and every phase drive track, the length of the longest
    set ring_length 0
    set drive_length 0
    for {set k 0} {$k < 5} {incr k} {
        set xs [lsort -real [lmap item [dict get $bus [node $k]] {lindex $item 0}]]
        set ring_length [expr {max($ring_length, [lindex $xs end] - [lindex $xs 0])}]
        set xs [lsort -real [lmap item [dict get $bus drive$k] {lindex $item 0}]]
        set drive_length [expr {max($drive_length, [lindex $xs end] - [lindex $xs 0])}]
    }

    # Drop every attachment onto its track
    set verticals {}
    dict for {net items} $bus {
        set level [expr {[regexp {^(bot|ndrv|pdrv|sync_out)\d$} $net -> base] ? $base : $net}]
        set y $level_y($level)
        set xs {}
        foreach item $items {
            lassign $item x edge
            paint_rect metal4 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$y + ($edge > $y ? -0.15 : 0.15)}]
            via 3 $x $y
            lappend verticals [list $x [expr {min($edge, $y)}] [expr {max($edge, $y)}] $net]
            lappend xs $x
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {[lindex $xs end] + 0.15}]
        if {$level in {clk ring1 ring2 ring3 ring4 drive0 drive1 drive2 drive3 drive4}} {
            set length [expr {[string match drive* $level] ? $drive_length : $ring_length}]
            set x2 [expr {$x1 + $length + 0.3}]
            if {$x2 > $right} {
                set x1 [expr {$x1 - ($x2 - $right)}]
                set x2 $right
            }
        }
        if {$net in $wide_ports} {
            set x1 -1.0
            set x2 [expr {$right + 1.0}]
            label_net metal3 [expr {$x1 + 0.3}] $y $net
        }
        set half [expr {$level_width($level) / 2}]
        paint_rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    # Refuse Metal4 drops of different nets that would touch
    foreach first $verticals {
        foreach second $verticals {
            lassign $first x1 low1 high1 net1
            lassign $second x2 low2 high2 net2
            if {$net1 ne $net2 && abs($x1 - $x2) < 0.6 && $low1 < $high2 && $low2 < $high1} {
                error "Metal4 drops of $net1 and $net2 touch at x = $x1"
            }
        }
    }
    puts "layout: doubler_half is [format %.1f $right] um wide and [format %.1f [expr {$decap_top - $bottom}]] um high"
}

# Write the cells
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : ""}]
if {$cells eq ""} {set cells {lower_stage upper_stage phase_inverter doubler_half}}
set leaves [dict create]
foreach cell $cells {
    puts "layout: drawing $cell"
    if {$cell eq "doubler_half"} {
        doubler_half $leaves
    } else {
        dict set leaves $cell [$cell]
    }
    select top cell
    drc check
    drc catchup
    set errors [drc listall why]
    puts "layout: $cell has [expr {[llength $errors] / 2}] kinds of Magic DRC error"
    foreach {why places} $errors {puts "layout:   $why ([llength $places] places, first [lindex $places 0])"}
    gds write $out_dir/$cell.gds
}
quit -noprompt
