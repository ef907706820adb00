# cmp_core layout: PMOS-input double-tail comparator, IHP SG13G2, sg13_lv devices.
# Magic batch script (make layout): draws with the kit's device generators, writes the GDS.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/cmp_core.tcl      (GDS path from env CMP_CORE_GDS)
# Units um. Mirror axis x = 0: P side (DP XP LP BP OUTP) left, N side right.
# Rows, bottom up:
#   R6   M4 | MT2 | M3, gates down; DP/DN reach the gates from below
#   VSS  rail with substrate taps
#   R5   NMOS of stage 2, buffers, reset, NAND; gates up
#   L1..L8  routing channel: M2 tracks, M1 gate links, M3 drain links
#   R4   PMOS of stage 2, buffers, NAND, clock inverter; gates down
#   VDD  rail with well taps
#   R3   tail MT (its left strip SRC on the axis), tail switch MS (VDD side); gates down, so that DONE and
#        CLKB stay under the input wiring
#   pair B, gap (DP/DN cross), pair T: M1/M2 as a 2 x 2 cross, dummies at the row ends

set gds [expr {[info exists env(CMP_CORE_GDS)] ? $env(CMP_CORE_GDS) : "build/layout/cmp_core.gds"}]
drc off
snap internal
load cmp_core -silent
box values 0 0 0 0

# ---- drawing helpers -------------------------------------------------------------------------
proc f {v} {return [format %.3f $v]}
proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um \
               [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}
# wire on a layer from (x1,y1) to (x2,y2), horizontal or vertical, width w, square ends of w/2
proc wire {layer x1 y1 x2 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}
# one via cut area (0.2 square) with 0.05 of metal round it on both layers
array set vlow {via1 m1 via2 m2 via3 m3 via4 m4}
array set vhigh {via1 m2 via2 m3 via3 m4 via4 m5}
proc via {v x y {pad 0.3}} {
    global vlow vhigh
    set h [expr {$pad / 2.0}]
    rect $vlow($v)  [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect $vhigh($v) [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    rect $v [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# stack of vias from metal LO to metal HI; metals between get 0.4 um pads for their minimum area
proc vstack {x y lo hi} {
    for {set k $lo} {$k < $hi} {incr k} {via via$k $x $y}
    for {set k [expr {$lo+1}]} {$k < $hi} {incr k} {
        rect m$k [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    }
}
proc v13 {x y} {vstack $x $y 1 3}
proc v14 {x y} {vstack $x $y 1 4}
proc v23 {x y} {via via2 $x $y}
proc v12 {x y} {via via1 $x $y}
proc label_on {layer x y text {port 0}} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $text c $layer
    if {$port > 0} {
        select area label
        port make $port
        port use [expr {$text eq "VDD" ? "power" : ($text eq "VSS" ? "ground" : "signal")}]
        select clear
    }
}

# ---- devices ---------------------------------------------------------------------------------
# dev NAME TYPE X Y PARAMS: the kit's generator draws the device; it is placed so that the centre
# of its diffusion contacts (the gate centre) sits at (X, Y), and records: strip(NAME,i) x of S/D
# strip i (left to right), gate(NAME,i) x of gate i, gy(NAME) y of its gate contacts, devw(NAME) w.
proc dev {name type x y pars} {
    global strip gate gy devw
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$pars
    select cell $name
    set def [instance list celldef $name]
    delete
    load $def -silent
    select clear
    box values -50um -50um 50um 50um
    select area ndc,pdc
    set dcb [select bbox]
    select clear
    select area pc
    set pcb [select bbox]
    select clear
    load cmp_core -silent
    set cx [expr {([lindex $dcb 0] + [lindex $dcb 2]) / 2.0}]
    set cy [expr {([lindex $dcb 1] + [lindex $dcb 3]) / 2.0}]
    box values 0 0 0 0
    getcell $def child [f $cx]um [f $cy]um parent [f $x]um [f $y]um
    select cell [lindex [cellname list childinst cmp_core] end]
    identify $name
    select clear
    set p [dict create {*}$pars]
    set nf [dict get $p nf]
    set l [dict get $p l]
    set w [dict get $p w]
    set devw($name) $w
    set pitch [expr {$l + 0.38}]         ;# the generator's finger pitch: 0.19 from gate to contact centre
    for {set i 0} {$i <= $nf} {incr i} {
        set strip($name,$i) [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set gate($name,$i) [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    # gate contact centre: top contacts above, bottom contacts below the diffusion
    set pcy1 [expr {[lindex $pcb 1] - $cy + $y}]
    set pcy2 [expr {[lindex $pcb 3] - $cy + $y}]
    if {[dict get $p topc]} {set gy($name) [expr {$pcy2 - 0.08}]} else {set gy($name) [expr {$pcy1 + 0.08}]}
}
set NOVIA {viasrc 0 viadrn 0 viagate 0 guard 0 doports 0}
proc pmos {name x y w l nf side} {
    global NOVIA
    set tb [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    dev $name sg13_lv_pmos $x $y [list w $w l $l nf $nf {*}$tb {*}$NOVIA]
}
proc nmos {name x y w l nf side} {
    global NOVIA
    set tb [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    dev $name sg13_lv_nmos $x $y [list w $w l $l nf $nf {*}$tb {*}$NOVIA]
}

# ---- y grid --------------------------------------------------------------------------------
set yR6   0.0            ;# M4/M3 centre; MT2 centre 0.5; their gate contacts at -0.72
set yR5b  2.85           ;# R5 diffusion bottoms
set yR4t  10.55          ;# R4 diffusion tops
# channel tracks, top (R4) to bottom (R5): the clocks away from XP/XN and DP/DN, CLK on both sides of LP/LN
for {set i 1} {$i <= 8} {incr i} {set L$i [expr {8.8 - 0.6 * ($i - 1)}]}
set tCLKB $L1; set tCLK $L2; set tLP $L3; set tLN $L4; set tCLK2 $L5; set tOUT $L6; set tX $L7; set tD $L8
set yR3g 11.85           ;# R3 gate contacts (MS, MT)
set ySH 13.2             ;# VDD shield (M1) between R3 and the input wiring
set yB  16.3             ;# pair row B
set yT  20.1             ;# pair row T
set yb  17.6; set ym 18.2; set ya 18.8     ;# gap: B drains, cross-over, T drains
set CB2 13.95; set CB1 14.55               ;# INP, INN under B (INP, whose B gate is right, lower)
set CT1 21.85                              ;# INP, INN over T
set xDP -10.5; set xDN 10.5                ;# DP/DN down the sides
set xX  9.69             ;# XP/XN risers from M4/M3
set xIN 3.0              ;# INP/INN from T to B
set pw 1.4; set pl 0.35  ;# input pair fingers (M1/M2 2.8/0.35 um, ng 2)
set pp [expr {$pl + 0.38}]  ;# its strip pitch
set xDUM [expr {1.5 * $pp + 0.58}]  ;# dummies and their VDD straps: 0.58 strip to strip from the pair

# ---- R6: stage-2 inputs M4 (DP) / M3 (DN), 8 um long; clocked tail MT2 between ----------------
nmos M4  -5.5 $yR6 1 8 1 bot
nmos M3   5.5 $yR6 1 8 1 bot
nmos MT2  0.0 0.5 2 0.13 2 bot
# TAIL2: inner strips of M4/M3 to the outer strips of MT2, and MT2's two outer strips together
foreach s {-1 1} {
    set xi [expr {$s * 1.31}]
    rect m1 [expr {$xi-0.13}] 0.3 [expr {$xi+0.13}] 0.85
    rect m1 [expr {min($xi,$s*0.51)-0.13}] 0.65 [expr {max($xi,$s*0.51)+0.13}] 0.85
    v12 [expr {$s * 0.51}] 0.5
}
wire m2 -0.51 0.5 0.51 0.5
# MT2 source to the VSS rail
rect m1 -0.13 1.4 0.13 2.1
# CLK to MT2: both gate contacts, then up the centre in M3 to both CLK tracks
rect m1 -0.385 -0.8 0.385 -0.64
rect m1 -0.1 -1.35 0.1 -0.7
v13 0 -1.2
wire m3 0 -1.2 0 $tCLK
v23 0 $tCLK2; v23 0 $tCLK
# XP/XN from the outer strips of M4/M3 up to their track
foreach s {-1 1} {
    v13 [expr {$s*$xX}] 0.2
    wire m3 [expr {$s*$xX}] 0.2 [expr {$s*$xX}] $tX
    v23 [expr {$s*$xX}] $tX
}
# DP/DN into the gate contacts of M4/M3 from the side lines
foreach {s x} [list -1 $xDP 1 $xDN] {
    v23 $x -0.72
    wire m2 $x -0.72 [expr {$s*8.5}] -0.72
    v12 [expr {$s*8.5}] -0.72
    wire m3 $x -0.72 $x $ya
}

# ---- VSS rail with substrate contacts ---------------------------------------------------------
rect m1 -10.0 2.0 10.0 2.5
rect psd -9.8 2.07 9.8 2.43
rect psc -9.7 2.17 9.7 2.33

# ---- R5: NMOS, gates up -------------------------------------------------------------------------
proc yn {w} {global yR5b; return [expr {$yR5b + $w / 2.0}]}
proc yp {w} {global yR4t; return [expr {$yR4t - $w / 2.0}]}
nmos MD34 0 [yn 0.3] 0.3 0.13 2 top         ;# MD3 (g0, OUTP) DONE-ND, MD4 (g1, OUTN) ND-VSS
foreach {s n} {-1 P 1 N} {
    set m [expr {$s < 0 ? {MB2N MB1N M6 MR1} : {MB4N MB3N M5 MR2}}]
    nmos [lindex $m 0] [expr {$s*1.5}] [yn 0.5] 0.5 0.13 1 top
    nmos [lindex $m 1] [expr {$s*2.9}] [yn 0.3] 0.3 0.13 1 top
    nmos [lindex $m 2] [expr {$s*4.6}] [yn 1.0] 1.0 0.5 1 top
    nmos [lindex $m 3] [expr {$s*6.1}] [yn 0.3] 0.3 0.13 1 top
}
nmos MCN 8.9 [yn 0.5] 0.5 0.13 1 top

# ---- R4: PMOS, gates down -----------------------------------------------------------------------
pmos MD12 0 [yp 0.3] 0.3 0.13 2 bot         ;# MD1 (g0, OUTP), MD2 (g1, OUTN); drain DONE in the middle
foreach {s n} {-1 P 1 N} {
    set m [expr {$s < 0 ? {MB2P MB1P M8 M10 M12} : {MB4P MB3P M7 M9 M11}}]
    pmos [lindex $m 0] [expr {$s*1.5}] [yp 1.0] 1.0 0.13 1 bot
    pmos [lindex $m 1] [expr {$s*2.9}] [yp 0.6] 0.6 0.13 1 bot
    pmos [lindex $m 2] [expr {$s*4.5}] [yp 1.0] 1.0 0.3 1 bot
    pmos [lindex $m 3] [expr {$s*6.1}] [yp 0.5] 0.5 0.13 1 bot
    pmos [lindex $m 4] [expr {$s*7.5}] [yp 0.5] 0.5 0.13 1 bot
}
pmos MCP 8.9 [yp 1.0] 1.0 0.13 1 bot

# ---- R4 VDD rail with well contacts --------------------------------------------------------------
rect m1 -9.6 10.9 9.6 11.4
rect nsd -9.4 10.97 9.4 11.33
rect nsc -9.3 11.07 9.3 11.23

# ---- R4 / R5 sources to the rails ---------------------------------------------------------------
# strip 0 is the left one; drains face the centre on the left half and on the right half
proc up   {x y} {rect m1 [expr {$x-0.13}] $y [expr {$x+0.13}] 11.0}
proc down {x y} {rect m1 [expr {$x-0.13}] 2.4 [expr {$x+0.13}] $y}
foreach {n i} {MD12 0 MD12 2 MB2P 0 MB1P 0 M8 0 M10 0 M12 0 MB4P 1 MB3P 1 M7 1 M9 1 M11 1 MCP 1} {
    up $strip($n,$i) [yp $devw($n)]
}
foreach {n i} {MD34 2 MB2N 0 MB1N 0 MR1 1 MB4N 1 MB3N 1 MR2 0 MCN 1} {
    down $strip($n,$i) [yn $devw($n)]
}

# ---- drain links: M1 to M3 on the strip, M3 across the channel ----------------------------------
# y of a via stack on a strip: the middle of a wide strip; a 0.3 um device's strip grows away from its gate
proc ysp {n} {global devw; set w $devw($n); return [expr {$w < 0.4 ? [yp $w] - 0.05 + 0.1 : [yp $w]}]}
proc ysn {n} {global devw; set w $devw($n); return [expr {$w < 0.4 ? [yn $w] + 0.05 - 0.1 : [yn $w]}]}
foreach {s pn nn} {-1 MB2P MB2N 1 MB4P MB4N  -1 MB1P MB1N 1 MB3P MB3N  -1 M8 M6 1 M7 M5} {
    set ip [expr {$s < 0 ? 1 : 0}]
    set in [expr {$s < 0 ? 1 : 0}]
    set xp $strip($pn,$ip); set xn $strip($nn,$in)
    v13 $xp [ysp $pn]; v13 $xn [ysn $nn]
    wire m3 $xp [ysp $pn] $xp [yn 1.0]
    wire m3 $xp [yn 1.0] $xn [yn 1.0]
    wire m3 $xn [yn 1.0] $xn [ysn $nn]
}
# taps: OUTP/OUTN, BP/BN, LP (M8/M6), LN (M7/M5)
foreach {x L} [list $strip(MB2P,1) $tOUT $strip(MB4P,0) $tOUT $strip(MB1P,1) $tX $strip(MB3P,0) $tX \
                    $strip(M8,1) $tLP $strip(M7,0) $tLN] {v23 $x $L}
# M6/M5 sources (XP/XN) up to their track
foreach {n i} {M6 0 M5 1} {
    set x $strip($n,$i)
    v13 $x [ysn $n]; wire m3 $x [ysn $n] $x $tX; v23 $x $tX
}
# M10/M9 drains (LP/LN), M12/M11 drains (XP/XN)
foreach {n i L} [list M10 1 $tLP M9 0 $tLN M12 1 $tX M11 0 $tX] {
    set x $strip($n,$i)
    v13 $x [ysp $n]; wire m3 $x [ysp $n] $x $L; v23 $x $L
}
# MR1/MR2 drains (DP/DN) to the DP/DN track
foreach {n i} {MR1 0 MR2 1} {
    set x $strip($n,$i)
    rect m1 [expr {$x-0.13}] [expr {[ysn $n]-0.15}] [expr {$x+0.13}] [yn 0.3]
    v13 $x [ysn $n]; wire m3 $x [ysn $n] $x $tD; v23 $x $tD
}
# MCP/MCN drains (CLKB) to the CLKB track
set x $strip(MCP,0)
v13 $x [ysp MCP]; v13 $x [ysn MCN]; wire m3 $x [ysp MCP] $x [ysn MCN]; v23 $x $tCLKB
# its mirror image on the P side, a CLKB stub with no device, so that XP and DP cross CLKB as XN and DN do
v13 -$x [ysp MCP]; v13 -$x [ysn MCN]; wire m3 -$x [ysp MCP] -$x [ysn MCN]; v23 -$x $tCLKB
# DONE: MD12 middle strip and MD34 left strip, with a jog under R4
set yd [expr {[yp 0.3] + 0.1}]
rect m1 -0.13 [yp 0.3] 0.13 [expr {$yd+0.15}]
v14 0 $yd
set yd3 [expr {[yn 0.3] - 0.05}]
rect m1 -0.64 [expr {$yd3-0.15}] -0.38 [yn 0.3]
v13 -0.51 $yd3
wire m3 0 $yd 0 9.5
wire m3 0 9.5 -0.51 9.5
wire m3 -0.51 9.5 -0.51 $yd3
# ND, the NAND's inner node: its strip's metal grown to the minimum area
rect m1 -0.13 2.7 0.13 [yn 0.3]

# ---- gate links: M1 across the channel -------------------------------------------------------------
proc glink {x y1 y2 {w 0.2}} {rect m1 [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2}
# inverter columns and the NAND: R4 gate to R5 gate
foreach {pn nn L} [list MB2P MB2N $tX MB4P MB4N $tX MB1P MB1N $tLP MB3P MB3N $tLN] {
    glink $gate($pn,0) $gy($nn) $gy($pn); v12 $gate($pn,0) $L
}
glink $gate(MD12,0) $gy(MD34) $gy(MD12); v12 $gate(MD12,0) $tOUT
glink $gate(MD12,1) $gy(MD34) $gy(MD12); v12 $gate(MD12,1) $tOUT
# M8/M6 (LN) and M7/M5 (LP): gate centres 0.1 apart, a 0.3 um link
foreach {pn nn L} [list M8 M6 $tLN M7 M5 $tLP] {
    set xc [expr {($gate($pn,0) + $gate($nn,0)) / 2.0}]
    rect m1 [expr {$xc-0.15}] $gy($nn) [expr {$xc+0.15}] $gy($pn)
    v12 $xc $L
}
# clock: M10/M9, M12/M11 to CLK; MR1/MR2 to CLKB; MCP/MCN to both CLK tracks
foreach n {M10 M9 M12 M11} {glink $gate($n,0) $tCLK $gy($n); v12 $gate($n,0) $tCLK}
# MR1/MR2 share their column with M10/M9 (CLK): their CLKB link steps outward under the channel
foreach {n s} {MR1 -1 MR2 1} {
    set xg $gate($n,0); set xo [expr {$xg + $s*0.55}]; set yj [expr {$tD - 0.45}]
    glink $xg $gy($n) $yj
    wire m1 $xg $yj $xo $yj
    glink $xo $yj $tCLKB; v12 $xo $tCLKB
}
glink $gate(MCP,0) $gy(MCN) $gy(MCP); v12 $gate(MCP,0) $tCLK; v12 $gate(MCP,0) $tCLK2
# and its mirror image, a CLK stub with no device
glink -$gate(MCP,0) $gy(MCN) $gy(MCP); v12 -$gate(MCP,0) $tCLK; v12 -$gate(MCP,0) $tCLK2
foreach y [list $gy(MCN) $gy(MCP)] {rect m1 [expr {-$gate(MCP,0)-0.13}] [expr {$y-0.08}] [expr {-$gate(MCP,0)+0.13}] [expr {$y+0.08}]}

# ---- channel tracks (M2) -----------------------------------------------------------------------------
wire m2 -$gate(MCP,0) $tCLK $gate(MCP,0) $tCLK                    ;# CLK
wire m2 $strip(M10,1) $tLP $strip(M9,0) $tLP                     ;# LP
wire m2 $strip(M10,1) $tLN $strip(M9,0) $tLN                     ;# LN
wire m2 -$gate(MCP,0) $tCLK2 $gate(MCP,0) $tCLK2                  ;# CLK, the second side of LP/LN
wire m2 -$strip(MCP,0) $tCLKB $strip(MCP,0) $tCLKB                    ;# CLKB
wire m2 -$xX $tX $strip(M6,0) $tX                               ;# XP
wire m2 $strip(M5,1) $tX $xX $tX                                ;# XN
wire m2 $strip(MB1P,1) $tX $gate(MB2P,0) $tX                   ;# BP
wire m2 $gate(MB4P,0) $tX $strip(MB3P,0) $tX                   ;# BN
wire m2 $strip(MB2P,1) $tOUT $gate(MD12,0) $tOUT                   ;# OUTP
wire m2 $gate(MD12,1) $tOUT $strip(MB4P,0) $tOUT                   ;# OUTN
wire m2 $xDP $tD $strip(MR1,0) $tD                              ;# DP
wire m2 $strip(MR2,1) $tD $xDN $tD                              ;# DN
v23 $xDP $tD; v23 $xDN $tD

# ---- input pair: two rows of two fingers, M1 and M2 crossed; a dummy at each row end -------------------
# row T: strips DP | SRC | DN, gates INP (M1) | INN (M2); row B: DN | SRC | DP, gates INN (M2) | INP (M1)
pmos PT 0 $yT $pw $pl 2 top
pmos PB 0 $yB $pw $pl 2 bot
foreach s {-1 1} {
    pmos DT[expr {$s<0?0:1}] [expr {$s*$xDUM}] $yT $pw $pl 1 top
    pmos DB[expr {$s<0?0:1}] [expr {$s*$xDUM}] $yB $pw $pl 1 bot
}
# dummies: gate, source and drain on VDD, strapped in M4 from the top rail to the R4 rail
foreach s {-1 1} {
    set x [expr {$s*$xDUM}]
    set hx [expr {$pp / 2.0 + 0.13}]
    rect m1 [expr {$x-$hx}] [expr {$yT-$pw/2.0+0.07}] [expr {$x+$hx}] [expr {$yT+$pw/2.0+0.3}]
    rect m1 [expr {$x-$hx}] [expr {$yB-$pw/2.0-0.3}] [expr {$x+$hx}] [expr {$yB+$pw/2.0-0.07}]
    v14 $x [expr {$yT+0.4}]; v14 $x [expr {$yB-0.4}]
    v14 $x 11.15
    wire m4 $x 11.15 $x [expr {$yT+0.4}]
}
# SRC: the middle strips together, down the axis in M3 to MT (placed with R3 below)
set ye [expr {$pw / 2.0 - 0.2}]    ;# a strip's metal, short of the diffusion's end
wire m1 0 [expr {$yB+$ye}] 0 [expr {$yT-$ye}] 0.26
v13 0 [expr {$yB-$ye+0.15}]
# drains into the gap
foreach {x y0 y1} [list -$pp [expr {$yT-$ye}] $ya $pp [expr {$yT-$ye}] $ya \
                        -$pp [expr {$yB+$ye}] $yb $pp [expr {$yB+$ye}] $yb] {
    wire m1 $x $y0 $x $y1 0.26
}
# DP: T left to B right in M2; DN: T right to B left in M3
v12 -$pp $ya; v12 $pp $yb
wire m2 -$pp $ya -$pp $ym; wire m2 -$pp $ym $pp $ym; wire m2 $pp $ym $pp $yb
v13 $pp $ya; v13 -$pp $yb
wire m3 $pp $ya $pp $ym; wire m3 $pp $ym -$pp $ym; wire m3 -$pp $ym -$pp $yb
# out to the sides
wire m2 -$pp $ya $xDP $ya; v23 $xDP $ya
wire m2 $pp $ya $xDN $ya; v23 $xDN $ya
# INP: T gate 0 over the pair, B gate 1 under it; INN: T gate 1, B gate 0
foreach {s gt gb yc} [list -1 0 1 $CB2 1 1 0 $CB1] {
    set xt [expr {$gate(PT,$gt) + $s*0.11}]
    set xb [expr {$gate(PB,$gb) - $s*0.11}]
    set xs [expr {$s*$xIN}]
    wire m1 $xt $gy(PT) $xt $CT1; v12 $xt $CT1
    wire m2 $xt $CT1 $xs $CT1; v23 $xs $CT1
    wire m3 $xs $CT1 $xs $yc; v23 $xs $yc
    wire m2 $xs $yc $xb $yc; v12 $xb $yc
    wire m1 $xb $yc $xb $gy(PB)
}

# ---- R3: tail MT (CLKB) from SRC on the axis, tail switch MS (DONE) on the VDD side; gates down ---------
# VDD - MS - TAILS - MT - SRC: DONE's edge lands on TAILS, which MT's channel keeps from SRC
set yMS [expr {$yR3g + 0.72}]
set yMT [expr {$yR3g + 0.305}]
pmos MT 1.69 $yMT 0.15 3 1 bot             ;# left strip SRC on the axis, right strip TAILS
pmos MS 4.35 $yMS 1 0.13 1 bot             ;# left strip TAILS, right strip VDD
# SRC from row B down the axis to MT
# (the via above MT's narrow diffusion, clear of its gate contact)
set ySV [expr {$yMT + 0.35}]
wire m3 0 [expr {$yB-$ye+0.15}] 0 $ySV
rect m1 -0.15 $yMT 0.15 $ySV
v13 0 $ySV
# TAILS over the top: MT's right strip to MS's left strip
rect m1 [expr {$strip(MT,1)-0.13}] $yMT [expr {$strip(MT,1)+0.13}] [expr {$yMS+0.28}]
rect m1 [expr {$strip(MT,1)-0.13}] [expr {$yMS+0.08}] [expr {$strip(MS,0)+0.13}] [expr {$yMS+0.28}]
# VDD shield over R3, so that MT, MS, TAILS and the CLKB and DONE drops do not reach INP/INN; it joins
# the R4 rail at both ends, MS's source on the way
set xsh 5.4
rect m1 -[expr {$xsh+0.4}] $ySH [expr {$xsh+0.4}] [expr {$ySH+0.3}]
rect m1 $xsh 11.2 [expr {$xsh+0.4}] [expr {$ySH+0.3}]
rect m1 -[expr {$xsh+0.4}] 11.2 -$xsh [expr {$ySH+0.3}]
rect m1 [expr {$strip(MS,1)-0.13}] [expr {$yMS-0.3}] [expr {$xsh+0.1}] [expr {$yMS+0.3}]
# DONE: from the MD12 stack right in M4 over R4, then up to MS's gate
set ydg [expr {$yR3g - 0.05}]
wire m4 0 $yd $gate(MS,0) $yd
wire m4 $gate(MS,0) $yd $gate(MS,0) $ydg
v14 $gate(MS,0) $ydg
# CLKB: from its track up in M5 to MT's gate; a mirror stub with no device on the P side
# (the risers clear MB3P's drain link in M3 at x 2.65; in M5 they step in onto the gate contact, clear of
# the dummies' VDD strap in M4 at x 1.68)
foreach x {3.5 -3.5} {
    vstack $x $tCLKB 2 5
    wire m5 $x $tCLKB $x $ydg
}
wire m5 3.5 $ydg 2.5 $ydg
vstack 2.5 $ydg 1 5

# ---- n-well over R4, R3 and the pair ----------------------------------------------------------------
rect nwell -9.75 9.2 9.75 [expr {$yT+1.4}]

# ---- ports and net names --------------------------------------------------------------------------
label_on m1 -5.0 11.15 VDD 1
label_on m1 -9.5 2.25 VSS 2
label_on m2 -2.0 $CT1 INP 3
label_on m2 2.0 $CT1 INN 4
label_on m2 -7.0 $tCLK CLK 5
label_on m2 -0.8 $tOUT OUTP 6
label_on m2 0.8 $tOUT OUTN 7
foreach {ly x y t} [list m2 -5.0 $ya DP m2 5.0 $ya DN m2 -8.0 $tX XP m2 8.0 $tX XN m2 -1.0 $tLP LP \
        m2 1.0 $tLN LN m3 0 [expr {$yB-1.5}] SRC m1 3.7 [expr {$yMS+0.18}] TAILS m2 -3.0 $tCLKB CLKB m4 2.0 $yd DONE m2 0 0.5 TAIL2 \
        m2 -2.0 $tX BP m2 2.0 $tX BN] {
    label_on $ly $x $y $t
}
# ---- GDS -------------------------------------------------------------------------------------------
select top cell
file mkdir [file dirname $gds]
gds write $gds
puts "cmp_core: wrote $gds"
if {![info exists keep_open]} {quit -noprompt}
