# Healm signal core, drawn with the kit's device generators (run by make layout)

# Device sizes: total W, L and fingers for transistors, W and L for capacitors and resistor units (um)
array set size {
    follower         {48   1.5  4}
    follower_cascode {48   0.5  4}
    node_d_source    {40   1    2}
    x_sink           {20   1    1}
    x_cascode        {20   0.5  1}
    mirror_unit      {16   0.5  1}
    mirror_cascode   {120  0.5  8}
    gate_switch_n    {2.9  0.15 1}
    gate_switch_p    {4    0.15 1}
    reset_follower   {40   0.15 4}
    follower_switch  {1    0.15 1}
    follower_bias    {4    1    1}
    fg_switch        {1    0.15 1}
    sink_switch      {4    0.15 1}
    reset_sink       {80   4    4}
    cascode_switch   {1    0.15 1}
    plate_switch     {2    0.15 1}
    k_sink           {20   1    1}
    k_cascode        {20   0.5  1}
    input_cap        {14.14 14.14}
    gate_cap         {14.14 14.5}
    node_d_cap       {17.32 17.32}
    control_cap      {18.71 18.71}
    loop_cap         {7.07  7.07}
    resistor         {1.41  9.6}
}

cd $::env(HEALM_LAYOUT_OUT)
snap internal
drc off
crashbackups stop

# Geometry helpers, in um on the 5 nm grid

proc grid {v} { expr {round($v * 200.0)} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} { rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.37; square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.6; square via3 $x $y 0.32 }

proc text {name x y layer} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Bounding box of one layer of the scratch cell, in um
proc extent {layers} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layers
    set b [select bbox]
    select clear
    lmap v $b { expr {$v / 200.0} }
}

# Kit generators: measure a device in a scratch cell once, then draw it into the edit cell.
# A measured device records its ring, diffusion stripes and gate pads relative to its origin.

array set shape {}

proc mos_params {type role extra} {
    lassign $::size($role) w l nf
    dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [dict create w [expr {$w / $nf}] l $l nf $nf botc 0] $extra
}

# Row and capacitor-row heights follow the size table: tallest finger or plate, ring and margin
proc row_height {roles} {
    set h 0
    foreach role $roles {
        lassign $::size($role) w l nf
        set h [expr {max($h, $w / $nf)}]
    }
    expr {$h + 3.5}
}

proc cap_row_height {roles} {
    set h 0
    foreach role $roles {
        lassign $::size($role) w l
        set h [expr {max($h, $w, $l)}]
    }
    expr {$h + 2.8}
}

proc measure {key generator params} {
    if {[info exists ::shape($key)]} { return $::shape($key) }
    set edit [cellname list self]
    set scratch healm_scratch[array size ::shape]
    load $scratch
    box values 0 0 0 0
    sky130::${generator}_draw $params
    select top cell
    set s [dict create bbox [select bbox]]
    if {[string match *fet* $generator]} {
        set tap [expr {[string match *pfet* $generator] ? "nsubdiff" : "psubdiff"}]
        set contact [expr {[string match *pfet* $generator] ? "pdiffc" : "ndiffc"}]
        lassign [extent $contact] x1 y1 x2 y2
        set nf [dict get $params nf]
        set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x1 + 0.085 + $k * $pitch}] }
        dict set s stripes $xs
        dict set s stripe_bottom [expr {$y1 - 0.06}]
        dict set s gates [lmap x [lrange $xs 0 end-1] { expr {$x + $pitch / 2.0} }]
        lassign [extent polycont] px1 py1 px2 py2
        dict set s pad [list [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] [expr {$px2 + 0.06}] [expr {$py2 + 0.03}]]
        dict set s ring [extent $tap]
    } elseif {[string match *cap* $generator]} {
        dict set s cap [extent mimcap]
        dict set s plate [extent metal3]
        lassign [extent via3] vx1 vy1 vx2 vy2
        dict set s bottom_x [expr {($vx1 + $vx2) / 2.0}]
    } else {
        dict set s ring [extent psubdiff]
        dict set s contacts [extent xpolycontact]
    }
    set ::shape($key) $s
    load $edit
    cellname delete $scratch
    return $s
}

# The generators draw at the origin, so each device is drawn there and then moved into place;
# nothing else may lie near the origin while devices are drawn.
proc draw {generator params shape x y} {
    box values 0 0 0 0
    sky130::${generator}_draw $params
    lassign [dict get $shape bbox] x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    select area
    # one move: a move in two steps paints over whatever lies at the corner it passes
    move to [expr {$x1 + [grid $x]}] [expr {$y1 + [grid $y]}]
    select clear
}

# Wiring plan: every terminal is a stub into a routing channel. Channel tracks run on metal2,
# each net's trunk is a metal3 column of the trunk band, and stubs are metal1 from devices and
# metal4 from capacitors. The track order of each channel is written out below.

proc channel {name base nets} {
    set ::channel($name) [dict create base $base nets $nets]
}

proc track {name net} {
    set c $::channel($name)
    set i [lsearch -exact [dict get $c nets] $net]
    if {$i < 0} { error "net $net has no track in channel $name" }
    expr {[dict get $c base] + 0.5 + 0.6 * $i}
}

proc channel_top {name} {
    set c $::channel($name)
    expr {[dict get $c base] + 0.6 * [llength [dict get $c nets]] + 0.4}
}

# pin: net, channel, x, y where the stub leaves the device, stub layer
proc pin {net chan x y layer} {
    lappend ::pins [list $net $chan $x $y $layer]
}

proc mos {name type role nets x baseline {extra {}}} {
    lassign $nets drain gate source
    set params [mos_params $type $role $extra]
    set s [measure "$type $role $extra" sky130_fd_pr__${type}_01v8 $params]
    lassign [dict get $s ring] rx1 ry1 rx2 ry2
    set ox [expr {$x - $rx1}]
    set oy [expr {$baseline - $ry1}]
    draw sky130_fd_pr__${type}_01v8 $params $s $ox $oy
    set k 0
    foreach sx [dict get $s stripes] {
        set net [expr {$k % 2 ? $source : $drain}]
        pin $net $::below [expr {$ox + $sx}] [expr {$oy + [dict get $s stripe_bottom]}] metal1
        incr k
    }
    lassign [dict get $s pad] px1 py1 px2 py2
    rect metal1 [expr {$ox + $px1}] [expr {$oy + $py1}] [expr {$ox + $px2}] [expr {$oy + $py2}]
    set gx [expr {$ox + [lindex [dict get $s gates] 0]}]
    pin $gate $::above $gx [expr {$oy + $py2}] metal1
    set ::ring [list [expr {$ox + $rx1}] [expr {$oy + $ry1}] [expr {$ox + $rx2}] [expr {$oy + $ry2}]]
    # next device shares this ring's right side
    expr {$x + $rx2 - $rx1 - 0.17}
}

# Row supply: the first device of a row carries metal1 on the left side of its ring
proc ring_tap {net} {
    lassign $::ring x1 y1
    pin $net $::below [expr {$x1 + 0.085}] [expr {$y1 + 0.5}] metal1
}

# Four sides of a frame between offsets inner and outer around a box
proc frame {layer x1 y1 x2 y2 inner outer} {
    set a1 [expr {$x1 - $outer}]
    set b1 [expr {$y1 - $outer}]
    set a2 [expr {$x2 + $outer}]
    set b2 [expr {$y2 + $outer}]
    rect $layer $a1 $b1 $a2 [expr {$y1 - $inner}]
    rect $layer $a1 [expr {$y2 + $inner}] $a2 $b2
    rect $layer $a1 $b1 [expr {$x1 - $inner}] $b2
    rect $layer [expr {$x2 + $inner}] $b1 $a2 $b2
}

# nfets whose bulk is their own source: one p-well ring on the bulk net inside deep n-well,
# and an n-well ring on VDD tapped on its left side
proc isolated {bulk x devices} {
    set x [expr {$x + 2.2}]
    set baseline [expr {$::n_base + 2.2}]
    set first 1
    foreach device $devices {
        lassign $device name role nets extra
        set x [mos $name nfet $role $nets $x $baseline $extra]
        if {$first} {
            ring_tap $bulk
            lassign $::ring x1 y1
            set first 0
        }
    }
    lassign $::ring - - x2 y2
    rect dnwell [expr {$x1 - 1.33}] [expr {$y1 - 1.33}] [expr {$x2 + 1.33}] [expr {$y2 + 1.33}]
    frame nwell $x1 $y1 $x2 $y2 0.3 1.73
    frame nsubdiff $x1 $y1 $x2 $y2 0.6 0.94
    set tx [expr {$x1 - 0.77}]
    vwire nsubdiffcont $tx [expr {$y1 - 0.47}] [expr {$y2 + 0.47}] 0.17
    vwire locali $tx [expr {$y1 - 0.57}] [expr {$y2 + 0.57}] 0.17
    vwire mcon $tx [expr {$y1 - 0.47}] [expr {$y2 + 0.47}] 0.17
    vwire metal1 $tx [expr {$y1 - 0.53}] [expr {$y2 + 0.53}] 0.23
    pin VDD $::below $tx [expr {$y1 - 0.47}] metal1
    # the next device keeps the same distance on the right
    expr {$x2 + 2.03}
}

proc mim {name role top bottom x y stub_channel} {
    lassign $::size($role) w l
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l]]
    set s [measure "cap $role" sky130_fd_pr__cap_mim_m3_1 $params]
    lassign [dict get $s plate] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    draw sky130_fd_pr__cap_mim_m3_1 $params $s $ox $oy
    lassign [dict get $s cap] cx1 cy1 cx2 cy2
    set edge [expr {[dict get $::channel($stub_channel) base] > $y ? $cy2 - 0.5 : $cy1 + 0.5}]
    pin $top $stub_channel [expr {$ox + ($cx1 + $cx2) / 2.0}] [expr {$oy + $edge}] metal4
    set edge [expr {[dict get $::channel($stub_channel) base] > $y ? $by2 - 0.1 : $by1 + 0.1}]
    pin $bottom $stub_channel [expr {$ox + [dict get $s bottom_x]}] [expr {$oy + $edge}] metal4
    expr {$x + $bx2 - $bx1}
}

# Paint every stub and track of the pins collected, and the trunk of each net in the
# trunk list (net, x); a track key NET/ZONE is one more track of NET in the same channel.
proc route {trunks} {
    array unset ::span
    array unset ::trunk_span
    set branch [dict create]
    foreach p $::pins {
        lassign $p net chan x y layer
        set ty [track $chan $net]
        switch $layer {
            metal1 {
                vwire metal1 $x $y [expr {$ty < $y ? $ty - 0.2 : $ty + 0.2}] 0.23
                via1 $x $ty
            }
            metal3 {
                vwire metal3 $x $y [expr {$ty < $y ? $ty - 0.3 : $ty + 0.3}] 0.4
                via2 $x $ty
            }
            metal4 {
                vwire metal4 $x $y [expr {$ty < $y ? $ty - 0.3 : $ty + 0.3}] 0.5
                via3 $x $ty
                via2 $x $ty
            }
        }
        dict lappend branch $chan,$net $x
    }
    dict for {key xs} $branch {
        lassign [split $key ,] chan net
        set base [lindex [split $net /] 0]
        set ty [track $chan $net]
        if {[dict exists $trunks $base]} {
            set tx [dict get $trunks $base]
            lappend xs $tx
            via2 $tx $ty
            lappend ::trunk_span($base) $ty
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        hwire metal2 $ty $x1 $x2 0.3
        set ::span($chan,$net) [list $x1 $x2 $ty]
    }
    dict for {net tx} $trunks {
        set ys $::trunk_span($net)
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        vwire metal3 $tx $y1 $y2 0.4
        set ::trunk_span($net) [list $y1 $y2]
    }
}

# Trunk positions of a band, at a 0.9 um pitch from x0; a "-" in a band or a channel
# leaves its slot empty
proc band {nets x0} {
    set trunks [dict create]
    set i 0
    foreach net $nets {
        if {$net ne "-"} { dict set trunks $net [expr {$x0 + 0.9 * $i}] }
        incr i
    }
    return $trunks
}

# ---------------------------------------------------------------------------
# Conveyor

load healm_conveyor
select top cell
erase *
set pins {}
array unset trunk_span

set conveyor_ports {VDD VSS IN OUT X VF1 VF2 PB NB NC PC VFOL RST RST_N}
# Quiet lines stand between signal trunks and, one empty slot away, on both sides of each
# floating gate. The floating gates take the inner end of the band, where their tracks are
# shortest.
set conveyor_trunks {IN VDD OUT VSS X PB D NB MD VF1 RST PCG RST_N VF2 - FGO - PC - FGI - NC - G - VFOL}

# Channels from the bottom: N drains and sources; N gates | P drains and sources;
# P gates | capacitor row 1; capacitor row 2. Where a channel serves the rows on both sides,
# the net at the boundary of its two groups (G in c1, FGI in c2) has one track for both.
# Every floating-gate track has a quiet line on each side, and the long ones in c2 and c3
# an empty slot too.
channel c0 0 {PCG D1 X D SX RSD MD RSF RFD VDD FGI PC FGO VFOL G VSS}
set n_base [expr {[channel_top c0] + 0.6}]
set n_height [row_height {follower follower_cascode x_sink x_cascode reset_sink follower_bias sink_switch}]
set p_height [row_height {node_d_source mirror_unit mirror_cascode gate_switch_p}]
channel c1 [expr {$n_base + $n_height}] {RST RST_N NB NC D/gate VDD/gate G \
    VFOL/p VDD D MID MD X OUT PCG PC}
set p_base [expr {[channel_top c1] + 0.6}]
channel c2 [expr {$p_base + $p_height}] {PB RST - FGO - PCG RST_N PC - FGI \
    - VF1 G VSS D IN}
set cap1_base [expr {[channel_top c2] + 1.6}]
set cap2_base [expr {$cap1_base + [cap_row_height {input_cap gate_cap node_d_cap control_cap}]}]
set cap2_top [expr {$cap2_base + [cap_row_height {node_d_cap control_cap loop_cap}]}]
channel c3 [expr {$cap2_top + 1.6}] {VF2 - FGO - VSS D}
set conveyor_top [expr {[channel_top c3] + 0.5}]

set x0 [expr {0.9 * [llength $conveyor_trunks] + 1.5}]

# nfet row: floating-gate switches next to the band, follower and its cascode, X sink and
# its cascode, reset sink, switches, reset follower
set below c0
set above c1
set x [mos XSGN nfet gate_switch_n {G RST VFOL} $x0 $n_base {viagl 100}]
ring_tap VSS
set x [mos XSO nfet fg_switch {FGO RST MD} $x $n_base]
set x [mos XSI nfet fg_switch {FGI RST RSF} $x $n_base]
set x [mos XM1 nfet follower {D1 G X} $x $n_base]
set x [isolated D1 $x {{XM1C follower_cascode {D VDD/gate D1} {viagl 100}}}]
set x [mos XNC1 nfet x_cascode {X NC SX} $x $n_base]
set x [mos XNS1 nfet x_sink {SX NB VSS} $x $n_base]
set x [mos XNS2 nfet x_sink {SX NB VSS} $x $n_base]
set x [mos XNC2 nfet x_cascode {X NC SX} $x $n_base]
set x [mos XRS nfet reset_sink {RSD NB VSS} $x $n_base]
set x [mos XRSS nfet sink_switch {MD RST RSD} $x $n_base]
set x [mos XRFB nfet follower_bias {RFD NB VSS} $x $n_base]
set x [mos XRFS nfet follower_switch {RSF RST RFD} $x $n_base]
set x [mos XPCN nfet cascode_switch {PC RST_N PCG} $x $n_base]

# Short fingers get gate contacts at both ends, in the way of the stubs, so the reset
# follower's fingers are drawn as single-finger devices in parallel.
lassign $size(reset_follower) w l nf
set finger [dict create w [expr {$w / $nf}] nf 1]
set fingers [list [list XRF reset_follower {VDD D/gate RSF} [dict merge $finger {viagl 100}]]]
for {set k 1} {$k < $nf} {incr k} {
    lappend fingers [list XRF reset_follower {VDD D/gate RSF} $finger]
}
set x [isolated RSF $x $fingers]

# pfet row: follower gate switch, node-D source, MI and MO units interdigitated, cascodes,
# switches
set below c1
set above c2
set x [mos XSGP pfet gate_switch_p {G RST_N VFOL/p} $x0 $p_base {viagl 100}]
ring_tap VDD
set x [mos XPD pfet node_d_source {D PB VDD} $x $p_base]
foreach unit {I1 O1 O2 I2 I3 O3 O4 I4 I5 O5 O6 I6 I7 O7 O8 I8} {
    if {[string index $unit 0] eq "I"} {
        set x [mos XM$unit pfet mirror_unit {MID FGI VDD} $x $p_base]
    } else {
        set x [mos XM$unit pfet mirror_unit {MD FGO VDD} $x $p_base]
    }
}
set x [mos XMIC pfet mirror_cascode {X PC MID} $x $p_base]
set x [mos XMC pfet mirror_cascode {OUT PCG MD} $x $p_base]
set x [mos XPCP pfet cascode_switch {PC RST PCG} $x $p_base]
set x [mos XPCH pfet cascode_switch {VDD RST_N PCG} $x $p_base]

# Capacitor rows: the follower's pair and the MI pair in row 1 with stubs down into c2, the
# MO pair and the loop capacitor in row 2 with stubs up into c3. The follower's pair sits
# next to the band, above the follower.
set x [expr {$x0 + 1.0}]
set x [mim XC1 input_cap IN G $x $cap1_base c2]
set x [mim XC2 gate_cap G VSS [expr {$x + 1.5}] $cap1_base c2]
set x [mim XCDI node_d_cap D FGI [expr {$x + 1.5}] $cap1_base c2]
set x [mim XCFI control_cap VF1 FGI [expr {$x + 1.5}] $cap1_base c2]
set x [expr {$x0 + 1.0}]
set x [mim XCDO node_d_cap D FGO $x $cap2_base c3]
set x [mim XCFO control_cap VF2 FGO [expr {$x + 1.5}] $cap2_base c3]
set x [mim XCD loop_cap D VSS [expr {$x + 1.5}] $cap2_base c3]

# Port trunks run to the cell's top edge, and all but IN, OUT and X to its bottom edge too,
# where the conveyor below joins them.
set conveyor_bottom -0.5
set conveyor_band [band $conveyor_trunks 0.5]
route $conveyor_band
foreach net $conveyor_ports {
    set tx [dict get $conveyor_band $net]
    lassign $trunk_span($net) y1
    if {$net ni {IN OUT X}} { set y1 $conveyor_bottom }
    vwire metal3 $tx $y1 $conveyor_top 0.4
    text $net $tx [expr {$conveyor_top - 0.3}] metal3
}
select top cell
lassign [select bbox] - - conveyor_width
set conveyor_width [expr {$conveyor_width / 200.0}]
property FIXED_BBOX {}
save healm_conveyor
gds write healm_conveyor

# ---------------------------------------------------------------------------
# Core: conveyor quad, resistor array above it, reference conveyor, output sinks and plate
# switches below

load healm_core
select top cell
erase *
set pins {}

# Stack from the bottom: the reference conveyor under the left column and the sink nfets under
# the right one, channel B under the quad, the quad, channel T, the resistor array. Everything
# lies clear of the origin, where the generators draw.
set core_trunks {VSS XB VDD XN OUTP NC OUTN PLA PLB DK}
set left 40.0
set band_x0 [expr {$left + $conveyor_width + 2.5}]
set core_band [band $core_trunks $band_x0]
set band_x1 [expr {$band_x0 + 0.9 * ([llength $core_trunks] - 1)}]
set right [expr {$band_x1 + 2.5 + $conveyor_width}]
set kx [expr {$band_x1 + 2.5}]

channel k0 40 {VSS SK SP SN DK OUTP OUTN PLA PLB TUNN TUNP}
set kn_base [expr {[channel_top k0] + 0.6}]
channel k1 [expr {$kn_base + [row_height {k_sink k_cascode plate_switch}]}] \
    {NC DK/gate TUNE_N PLATE VDD/gate VSS/gate}
set reference_y [expr {40.0 - $conveyor_bottom}]
channel b [expr {max($reference_y + $conveyor_top, [channel_top k1]) + 0.5}] \
    {DK VDD VSS VF1 VF2 PB NB NC PC VFOL RST RST_N PLB EB XB INN OUTN XN}
set quad_bottom [expr {[channel_top b] + 0.5}]
set middle [expr {$quad_bottom + 0.5 + $conveyor_top}]
set quad_top [expr {$middle + 0.5 + $conveyor_top}]
channel t [expr {$quad_top + 0.5}] {INP OUTP XP PLA E XA XB XN CT VSS}
set r_base [expr {[channel_top t] + 0.6}]

# sink nfets: the diode with its copies to the outputs beside it, replica plate switches
# (B's copy mirrors A's loading)
set below k0
set above k1
set x [mos XKPC nfet k_cascode {OUTP NC SP} $kx $kn_base {viagl 100}]
ring_tap VSS
set x [mos XKP nfet k_sink {SP DK/gate VSS} $x $kn_base]
set x [mos XKD nfet k_sink {SK DK/gate VSS} $x $kn_base]
set x [mos XKN nfet k_sink {SN DK/gate VSS} $x $kn_base]
set x [mos XKNC nfet k_cascode {OUTN NC SN} $x $kn_base]
set x [mos XKDC nfet k_cascode {DK NC SK} $x $kn_base]
set x [mos XPAN nfet plate_switch {PLA TUNE_N TUNN} $x $kn_base]
set x [mos XPAP nfet plate_switch {PLA PLATE TUNP} $x $kn_base]
set x [mos XPBN nfet plate_switch {PLB VDD/gate TUNN} $x $kn_base]
set x [mos XPBP nfet plate_switch {PLB VSS/gate TUNP} $x $kn_base]

# Resistor array: dummy, R1 to R4, RA, RB, R5 to R8, dummy, one ring. Main and replica
# share the centre, and each unit's bottom end is its stub into channel T.
lassign $size(resistor) w l
set params [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [dict create w $w l $l nx 12 viagl 100]]
set s [measure resistors sky130_fd_pr__res_high_po_1p41 $params]
lassign [dict get $s ring] rx1 ry1 rx2 ry2
lassign [dict get $s contacts] cx1 cy1 cx2 cy2
set ox [expr {($left + $right) / 2.0 - ($rx1 + $rx2) / 2.0}]
set oy [expr {$r_base - $ry1}]
draw sky130_fd_pr__res_high_po_1p41 $params $s $ox $oy
set pitch [expr {($cx2 - $cx1 - $w) / 11.0}]
proc unit_x {k} { expr {$::ox + $::cx1 + $::w / 2.0 + $k * $::pitch} }
set top_pad [expr {$oy + $cy2 - 1.0}]
set bottom_pad [expr {$oy + $cy1 + 1.0}]
foreach {a b} {1 2 3 4 5 6 7 8 9 10} {
    hwire metal1 $top_pad [unit_x $a] [unit_x $b] 1.0
}
foreach {a b} {2 3 8 9} {
    hwire metal1 $bottom_pad [unit_x $a] [unit_x $b] 1.0
}
foreach k {0 11} {
    vwire metal1 [unit_x $k] $bottom_pad $top_pad 0.5
    pin VSS t [unit_x $k] $bottom_pad metal1
}
foreach {k net} {1 XP 4 CT 5 XA 6 XB 7 CT 10 XN} {
    pin $net t [unit_x $k] $bottom_pad metal1
}
pin VSS t [expr {$ox + $rx1 + 0.085}] [expr {$oy + $ry1 + 0.5}] metal1

# Conveyor quad: main P and N on one diagonal, replica A and B on the other. Each conveyor's
# trunks for IN, OUT and X end at the quad's outer edge.
set placements [list \
    XCP 0   $left  [expr {$middle + 0.5}] {INP OUTP XP} \
    XCA h   $right [expr {$middle + 0.5}] {PLA E XA} \
    XCB v   $left  [expr {$middle - 0.5}] {PLB EB XB} \
    XCN 180 $right [expr {$middle - 0.5}] {INN OUTN XN}]
set shared {VDD VSS VF1 VF2 PB NB NC PC VFOL RST RST_N}
foreach {name orient x y own} $placements {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell healm_conveyor $orient child 0 0 parent [grid $x] [grid $y]
    identify $name
    select clear
    set mx [expr {$orient in {h 180} ? -1 : 1}]
    set top_side [expr {$orient in {0 h}}]
    set edge [expr {$top_side ? $quad_top - 0.3 : $quad_bottom + 0.3}]
    set chan [expr {$top_side ? "t" : "b"}]
    set nets [expr {$top_side ? {IN OUT X} : [concat {IN OUT X} $shared]}]
    foreach net $nets {
        set core_net [expr {$net in {IN OUT X} ? [lindex $own [lsearch {IN OUT X} $net]] : $net}]
        pin $core_net $chan [expr {$x + $mx * [dict get $conveyor_band $net]}] $edge metal3
    }
}

# Reference conveyor, upright under the left column: its port trunks end at its top edge below
# channel B. Its input sits on VSS, its output drives the sink diode DK, and its X stays open.
box values [grid $left] [grid $reference_y] [grid $left] [grid $reference_y]
getcell healm_conveyor 0 child 0 0 parent [grid $left] [grid $reference_y]
identify XCQ
select clear
set edge [expr {$reference_y + $conveyor_top - 0.3}]
foreach net [concat {IN OUT} $shared] {
    set core_net [expr {$net eq "IN" ? "VSS" : ($net eq "OUT" ? "DK" : $net)}]
    pin $core_net b [expr {$left + [dict get $conveyor_band $net]}] $edge metal3
}

route $core_band

set core_ports {VDD b VSS b INP t INN b OUTP t OUTN b TUNP k0 TUNN k0 E t EB b VF1 b VF2 b \
    PB b NB b NC b PC b VFOL b RST b RST_N b TUNE_N k1 PLATE k1}
foreach {net chan} $core_ports {
    lassign $span($chan,$net) x1 x2 y
    text $net [expr {$x1 + 0.15}] $y metal2
}

property FIXED_BBOX {}
save healm_core
gds write healm_core
quit -noprompt
