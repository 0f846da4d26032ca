# filam_tia_core: the transimpedance stage's core, drawn from the kit's device generators.
# Batch run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/filam_tia_core.tcl
# writes build/gds/filam_tia_core.gds.
#
# Floorplan (x to the right, y up; um):
#   top     one row of transistors, every guard ring's lower edge on one line; each source/drain
#           strip, gate contact and guard ring drops a metal2 stub straight down
#   middle  the routing channel: one metal3 track a net, two for each range's K end and for OUT
#           (force and sense, joined only on the resistor's head); a stub lands on its own track
#   below   the feedback array (83 res_high_po_1p41 units in one row, two dummies at each end),
#           the nulling resistor Rz, then the MIMs Cc, Cf1, Cf2, Cf3; their terminals rise to the
#           channel on metal4 (via3) from the resistor heads and the MIM plates
#   bottom  the gain trim: the odd taps' transmission gates, R1's trim row (64 half units, two
#           half-unit dummies at each end), the even taps' gates, then the second level; each
#           side's line receivers at its rows' left end; VSS and VDD rise to the channel on two
#           metal4 spines left of it, OUT's force and P0 on metal4 over the array
# Matching: the lvt pair and the folding sinks are split in halves placed A B B A; the PMOS
# cascode mirror's pairs are whole devices side by side, MKD MKX then MMX MMD (halves of W = 2
# would move both devices' thresholds and cost the diode-side cascode its headroom at ff_hot:
# doc/failures/tia_mirror_halves_headroom.md); R3 in the array's middle, R2's eleven units and
# R1's 67 full units placed so that each range's positions sum to zero, with the trim row
# centred under them, so every range shares one centroid; the Kelvin switches sit above the
# array's middle, where every range's K end is.
# All coordinates follow from the devices' parameters and the generators' rules (ring at
# 0.57 um beyond the outer diffusion contact, poly contact 0.275/0.32 um beyond the gate, ...);
# each device's centre is read back from its placed cell.

drc off
load filam_tia_core
units internal

# ---- drawing primitives (um) ----------------------------------------------------------------
proc iu {v} { return [expr {int(round($v * 200.0))}] }
proc r {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}
# via1 on a vertical strip (extra enclosure above and below)
proc v1v {x y} {
    r metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r metal2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    r via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via1 on a horizontal bar (extra enclosure left and right)
proc v1h {x y} {
    r metal1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    r metal2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    r via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 where a metal2 stub meets its metal3 track
proc v2 {x y} {
    r metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    r metal3 [expr {$x-0.25}] [expr {$y-0.21}] [expr {$x+0.25}] [expr {$y+0.21}]
    r via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# via3 where a metal4 stub meets its metal3 track
proc v3 {x y} {
    r metal3 [expr {$x-0.25}] [expr {$y-0.22}] [expr {$x+0.25}] [expr {$y+0.22}]
    r metal4 [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
    r via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# metal1 to metal4 on a resistor head or a guard ring's metal1
proc stack {x y} {
    v1v $x $y
    r metal2 [expr {$x-0.18}] [expr {$y-0.2}] [expr {$x+0.18}] [expr {$y+0.2}]
    r metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    r via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    r metal4 [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
    r via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# metal1 to metal4 on a resistor head, one column of cuts from y1 to y2 at every level (three
# via1, three via2 and three via3 cuts on 1.15 um): a terminal that carries a range's current
proc mstack {x y1 y2} {
    r metal1 [expr {$x-0.13}] [expr {$y1-0.05}] [expr {$x+0.13}] [expr {$y2+0.05}]
    r metal2 [expr {$x-0.18}] [expr {$y1-0.05}] [expr {$x+0.18}] [expr {$y2+0.05}]
    r via1   [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    r metal3 [expr {$x-0.25}] [expr {$y1-0.06}] [expr {$x+0.25}] [expr {$y2+0.06}]
    r via2   [expr {$x-0.14}] $y1 [expr {$x+0.14}] $y2
    r metal4 [expr {$x-0.23}] [expr {$y1-0.06}] [expr {$x+0.23}] [expr {$y2+0.06}]
    r via3   [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2
}
# centre of a placed instance (the generators draw every device symmetric about its origin)
proc centre {inst} {
    select cell $inst
    set b [box values]
    select clear
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}] \
                 [expr {[lindex $b 3] / 200.0}] [expr {[lindex $b 2] / 200.0}]]
}

# move a placed instance so that its bounding box's lower-left corner is at (x, y)
proc moveto {inst x y} {
    select cell $inst
    set b [box values]
    set dx [expr {[iu $x] - [lindex $b 0]}]
    set dy [expr {[iu $y] - [lindex $b 1]}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# ---- routing channel: one metal3 track a net, top to bottom -----------------------------------
# Kelvin: each range's end K<k> has two tracks that meet only on the resistor's head, K<k>F (the
# force switch and the feedback capacitor) and K<k> (the sense switch, no current); OUT has two
# that meet only on R3's OUT head, OUTF (the output devices and every range's OUT end) and OUT
# (the port, Rz and the capacitors' other plates), so no route of R3's current is in a gain.
# X, the Miller node, lies between ZC and VSS, beside no K net (X to K is positive feedback)
set tracks {VDD IB_OP1 TL VREF SNS FB FA YD YS XS VCP VCN IB_OP2 RSEL1 RSEL2 RSEL3
            RS1B RS2B RS3B RS1T RS2T RS3T SNSN K1 K2 K3 SUM K1F K2F K3F OUT OUTF ZC X VSS}
set pitch_trk 0.8
set wtrk 0.46
# a stub from y0 down (metal2, from above) or up (metal4, from below) to its net's track
proc stub_dn {net x y0} {
    global ytrk xs
    set yt $ytrk($net)
    r metal2 [expr {$x-0.13}] $yt [expr {$x+0.13}] $y0
    v2 $x $yt
    lappend xs($net) $x
}
proc stub_up {net x y0} {
    global ytrk xs
    set yt $ytrk($net)
    r metal4 [expr {$x-0.23}] $y0 [expr {$x+0.23}] $yt
    v3 $x $yt
    lappend xs($net) $x
}

# ---- feedback array: 83 identical units in one row ---------------------------------------------
# strip position q (0 = the middle, strip index q + 41): +-40, +-41 dummies | R3 at 0 | R2 at -8, -7,
# -3 .. -1, 1 .. 6 | R1's 67 full units at -39 .. -9, -6 .. -4, 7 .. 39. Each range's positions sum
# to zero, so R1, R2 and R3 share one centroid with the trim row centred below.
# R3: K3 at the top, OUT at the bottom. R2: K2 at the top of -8 ... its OUT end at the bottom of 6.
# R1: K1 at the top of -4 ... P0 at the bottom of 39, down to the trim row.
set nunits 83
set lu 80.21    ;# the generator's l is the extracted l (kit note: 63.94 um drawn, l = 64.1)
set rpitch 1.89 ;# 1.41 um body + 0.48 um res_high_po spacing
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rarr l $lu nx $nunits viagl 100 viagr 100
lassign [centre rarr] acx acy atop aright
set ring_top [expr {$atop - 0.265}]           ;# guard ring centre line (pwell 0.265 beyond it)
set ring_bot [expr {2*$acy - $ring_top}]
set ring_l [expr {$acx - ($nunits-1)/2.0*$rpitch - 1.27}]
set ring_r [expr {$acx + ($nunits-1)/2.0*$rpitch + 1.27}]
# heads: metal1 0.595 to 2.7 um inside the ring line, 1.31 um wide
set ht1 [expr {$ring_top - 2.7}]
set ht2 [expr {$ring_top - 0.595}]
set hb1 [expr {$ring_bot + 0.595}]
set hb2 [expr {$ring_bot + 2.7}]
set yts [expr {$ring_top - 1.045}]  ;# terminal stacks, outer part of a head
set ytj [expr {$ring_top - 2.25}]   ;# metal2 jumpers, inner part of a head
set ytk [expr {$ring_top - 2.45}]   ;# metal3 jumpers, inner part, 0.3 um from a stack's metal3
set ybs [expr {$ring_bot + 1.045}]
set ybj [expr {$ring_bot + 2.25}]
set ybk [expr {$ring_bot + 2.45}]
proc sx {i} { global acx nunits rpitch; return [expr {$acx + ($i - ($nunits-1)/2.0)*$rpitch}] }
proc sq {q} { return [sx [expr {$q + 41}]] }
# strip indices of positions q1 .. q2 (either direction)
proc qs {q1 q2} {
    set l {}
    set d [expr {$q2 >= $q1 ? 1 : -1}]
    for {set q $q1} {$q != $q2 + $d} {incr q $d} {lappend l [expr {$q + 41}]}
    return $l
}
# join two neighbouring heads on metal1, at the top (t) or bottom (b)
proc hjoin {i j end} {
    global ht1 ht2 hb1 hb2
    if {$end eq "t"} {set y1 $ht1; set y2 $ht2} else {set y1 $hb1; set y2 $hb2}
    r metal1 [expr {[sx $i]-0.655}] $y1 [expr {[sx $j]+0.655}] $y2
}
# a serpentine through the listed strips, first join at the given end
proc chain {strips end} {
    for {set k 0} {$k < [llength $strips]-1} {incr k} {
        set a [lindex $strips $k]; set b [lindex $strips [expr {$k+1}]]
        if {$a < $b} {hjoin $a $b $end} else {hjoin $b $a $end}
        if {$end eq "t"} {set end b} else {set end t}
    }
}
# a metal2 jumper over other heads between positions qa and qb, via1 on both ends
proc jump {qa qb y} {
    v1h [sq $qa] $y
    v1h [sq $qb] $y
    r metal2 [sq [expr {min($qa,$qb)}]] [expr {$y-0.13}] [sq [expr {max($qa,$qb)}]] [expr {$y+0.13}]
}
# a metal3 jumper (via1 and via2 on both ends) where a metal2 jumper runs over the same heads
proc jump3 {qa qb y} {
    foreach q [list $qa $qb] {v1h [sq $q] $y; v2 [sq $q] $y}
    r metal3 [sq [expr {min($qa,$qb)}]] [expr {$y-0.15}] [sq [expr {max($qa,$qb)}]] [expr {$y+0.15}]
}
chain [qs -8 -7] b           ;# R2: K2 at the top of -8
jump -7 -3 $ytj              ;# over R1's middle units
chain [qs -3 -1] b
jump -1 1 $ybj               ;# over R3
chain [qs 1 6] t             ;# ... R2's OUT end at the bottom of 6
chain [qs -4 -6] b           ;# R1: K1 at the top of -4
jump -6 -9 $ybj              ;# over R2's -8, -7
chain [qs -9 -39] t
jump3 -39 7 $ytk             ;# over the middle, beside R2's metal2 jumper
chain [qs 7 39] b            ;# ... P0 at the bottom of 39
# dummies: both heads and the guard ring on VSS
foreach {a b} {0 1 81 82} {hjoin $a $b t; hjoin $a $b b}
r metal1 [expr {$ring_l-0.115}] $ht1 [expr {[sx 0]+0.655}] $ht2
r metal1 [expr {$ring_l-0.115}] $hb1 [expr {[sx 0]+0.655}] $hb2
r metal1 [expr {[sx 82]-0.655}] $ht1 [expr {$ring_r+0.115}] $ht2
r metal1 [expr {[sx 82]-0.655}] $hb1 [expr {$ring_r+0.115}] $hb2

# ---- nulling resistor Rz (ZC top, OUT bottom) and the MIMs, right of the array --------------
set lrz 41.96    ;# drawn body 41.8 um
set x [expr {$aright + 3.0}]
box values [iu $x] 0 [iu $x] 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rz l $lrz nx 1 viagl 100
lassign [centre rz] zcx zcy ztop zright
set zring_top [expr {$ztop - 0.265}]
set zring_bot [expr {2*$zcy - $zring_top}]

# MIMs: cap_mim_m3_1, top plate (metal4) first. Cc and Cf1 are 2 x 2 arrays of units (each
# unit at most 30 um a side); Cf2 and Cf3 are single plates (they set only phase). The K ends
# take the top plates, so the bottom plate's capacitance to the substrate is on OUT, driven.
set mims {
    Cc  22.5 2 X   ZC
    Cf1 15.8 2 K1F OUT
    Cf2 22.4 1 K2F OUT
    Cf3 15.8 1 K3F OUT
}
set x [expr {$zright + 4.0}]
set mimpins {}
foreach {name w n top bot} $mims {
    box values [iu $x] 0 [iu $x] 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w nx $n ny $n
    moveto $name $x 0.0
    lassign [centre $name] mcx mcy mtop mright
    if {$n == 1} {
        set xt [expr {$mcx - 0.73}]              ;# top plate's centre
        set xb [expr {$mcx + $w/2.0 + 0.67}]     ;# bottom plate's via3 strip
        lappend mimpins [list $top $xt $mcy] [list $bot $xb $mcy]
    } else {
        # the generator joins each column's units; each column rises to the channel on its own
        set px [expr {$w + 3.06}]                ;# column pitch
        foreach c {-0.5 0.5} {
            set xt [expr {$mcx - 0.73 + $c*$px}] ;# the column's top-plate strap
            set xb [expr {$xt + $w/2.0 + 1.4}]   ;# the column's bottom-plate strip
            lappend mimpins [list $top $xt $mcy] [list $bot $xb $mcy]
        }
    }
    set x [expr {$mright + 3.0}]
}
set xmax $x

# ---- channel position: above the array ------------------------------------------------------
set ntrk [llength $tracks]
set ycb [expr {$ring_top + 3.0}]               ;# lowest track
set k 0
foreach net $tracks {
    set ytrk($net) [expr {$ycb + ($ntrk - 1 - $k) * $pitch_trk}]
    set xs($net) {}
    incr k
}
set yrow [expr {$ytrk(VDD) + 2.2}]            ;# guard rings' lower line of the transistor row

# ---- terminals of the array, Rz and the MIMs (metal4 up to the channel) ---------------------
# a head's stacks sit on its outer part, clear of the metal2 jumpers over the inner part; each
# K end takes two, force (left) and sense (right), 0.82 um apart
set yt1 [expr {$ring_top - 1.85}]
set yt2 [expr {$ring_top - 0.70}]
set yb1 [expr {$ring_bot + 0.70}]
set yb2 [expr {$ring_bot + 1.85}]
set dks 0.41
foreach {q k} {-4 1 0 3 -8 2} {
    mstack [expr {[sq $q]-$dks}] $yt1 $yt2
    stub_up K${k}F [expr {[sq $q]-$dks}] $yt2
    mstack [expr {[sq $q]+$dks}] $yt1 $yt2
    stub_up K$k [expr {[sq $q]+$dks}] $yt2
}
# R2's OUT end (bottom of 6): force, up over the array on metal4
mstack [sq 6] $yb1 $yb2
stub_up OUTF [sq 6] $yb2
stack [sx 0] $yts
stub_up VSS [sx 0] $yts
# R3's OUT end, at the bottom: the output's force (left) and the port's sense (right), each
# with a metal4 jog to a gap one strip away (clear of the K3 risers above), then up
set ybm [expr {($yb1 + $yb2)/2.0}]
foreach {side net} {-1 OUTF 1 OUT} {
    set xa [expr {[sq 0] + $side*$dks}]
    set xj [expr {[sq 0] + $side*1.5*$rpitch}]
    mstack $xa $yb1 $yb2
    r metal4 [expr {min($xa,$xj)-0.23}] [expr {$ybm-0.23}] [expr {max($xa,$xj)+0.23}] [expr {$ybm+0.23}]
    stub_up $net $xj $ybm
}
# Rz: ZC on the top head, OUT on the bottom head (jog right), ring on VSS
set zyts [expr {$zring_top - 1.045}]
set zybs [expr {$zring_bot + 1.045}]
stack $zcx $zyts
stub_up ZC $zcx $zyts
stack $zcx $zybs
set xj [expr {$zcx + 0.945}]
r metal4 [expr {$zcx-0.23}] [expr {$zybs-0.23}] [expr {$xj+0.23}] [expr {$zybs+0.23}]
stub_up OUT $xj $zybs
stack [expr {$zcx - 1.27}] $zyts
stub_up VSS [expr {$zcx - 1.27}] $zyts
foreach p $mimpins {
    lassign $p net xp yp
    stub_up $net $xp $yp
}

# ---- the transistor row -----------------------------------------------------------------------
# name kind w(finger) l nf even-strips odd-strips gate body; W = w * nf; halves of one device
# (a, b) are in parallel, A B B A
set pmos {
    MPd  pfet_01v8     4 2 1 IB_OP1 VDD IB_OP1 VDD
    MT   pfet_01v8     4 2 2 VDD TL IB_OP1 VDD
    MPvn pfet_01v8     2 2 1 VCN VDD IB_OP1 VDD
    MPvp pfet_01v8_lvt 1 4 1 VCP VDD VCP VDD
    M1a  pfet_01v8_lvt 5 1 2 TL FB SNS VDD
    M2a  pfet_01v8_lvt 5 1 2 TL FA VREF VDD
    M2b  pfet_01v8_lvt 5 1 2 TL FA VREF VDD
    M1b  pfet_01v8_lvt 5 1 2 TL FB SNS VDD
    MKD  pfet_01v8_lvt 4 1 1 YD YS VCP VDD
    MKX  pfet_01v8_lvt 4 1 1 X XS VCP VDD
    MMX  pfet_01v8     4 1 1 XS VDD YD VDD
    MMD  pfet_01v8     4 1 1 YS VDD YD VDD
    MPO  pfet_01v8     5 1 32 VDD OUTF X VDD
}
set switches {}
foreach {k wf} {1 1 2 2 3 10} {
    append switches "
    I[expr {2*$k-1}]p pfet_01v8 1 0.15 1 RS${k}B VDD RSEL$k VDD
    I[expr {2*$k-1}]n nfet_01v8 0.5 0.15 1 RS${k}B VSS RSEL$k VSS
    I[expr {2*$k}]p pfet_01v8 1 0.15 1 RS${k}T VDD RS${k}B VDD
    I[expr {2*$k}]n nfet_01v8 0.5 0.15 1 RS${k}T VSS RS${k}B VSS
    SF$k nfet_01v8 $wf 0.15 1 K${k}F SUM RS${k}T VSS
    SS$k nfet_01v8 0.5 0.15 1 K$k SNSN RS${k}T VSS"
}
# R1's joins to R2 and R3 carry R1's share: on the force tracks
append switches "
    SJ2 nfet_01v8 1 0.15 1 K1F K2F RS2T VSS
    SJ3 nfet_01v8 1 0.15 1 K1F K3F RS3T VSS"
set nmos {
    MCB  nfet_01v8 4 1 1 YD FB VCN VSS
    MCA  nfet_01v8 4 1 1 X FA VCN VSS
    MFAa nfet_01v8 3 4 1 FA VSS IB_OP2 VSS
    MFBa nfet_01v8 3 4 1 FB VSS IB_OP2 VSS
    MFBb nfet_01v8 3 4 1 FB VSS IB_OP2 VSS
    MFAb nfet_01v8 3 4 1 FA VSS IB_OP2 VSS
    MNd  nfet_01v8 2 4 1 IB_OP2 VSS IB_OP2 VSS
    MNvp nfet_01v8 2 4 1 VCP VSS IB_OP2 VSS
    MNvc nfet_01v8 0.5 4 1 VCN VSS VCN VSS
    MNO  nfet_01v8 6 4 2 VSS OUTF IB_OP2 VSS
}
set gap 2.4
# generator geometry from the parameters: finger pitch, ring half-width, poly contact offset
proc fpitch {l nf} {
    set he [expr {$l/2.0}]
    if {$nf > 1 && $he < 0.0925} {set he 0.0925}   ;# min_effl 0.185
    return [expr {2*$he + 0.29}]                    ;# gate_to_diffcont 0.145 on each side
}
proc halfx {l nf} { return [expr {$nf*[fpitch $l $nf]/2.0 + 0.57}] }
proc rowwidth {devs} {
    global gap
    set s 0
    foreach {n k w l nf e o g b} $devs {set s [expr {$s + 2*[halfx $l $nf] + $gap}]}
    return $s
}
proc mos {name kind w l nf even odd gate body} {
    global X yrow gap
    box values [iu $X] [iu $yrow] [iu $X] [iu $yrow]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf viagr 100
    lassign [centre $name] cx cy
    set p [fpitch $l $nf]
    set hx [halfx $l $nf]
    if {abs($cx - $X - $hx) > 0.01} {puts "filam_tia_core: $name centre off by [expr {$cx-$X-$hx}] um"}
    if {[string match nfet* $kind]} {set g2pc 0.275} else {set g2pc 0.32}
    # source/drain strips
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf/2.0)*$p}]
        if {$k % 2 == 0} {set net $even} else {set net $odd}
        v1v $xk $cy
        stub_dn $net $xk $cy
    }
    # gate: the lower poly contacts, joined on metal1
    set gy [expr {$cy - $w/2.0 - $g2pc}]
    set f0 [expr {$cx + (0.5 - $nf/2.0)*$p}]
    set fn [expr {$cx + ($nf/2.0 - 0.5)*$p}]
    set hc [expr {$l/2.0 - 0.02}]
    if {$hc < 0.145} {set hc 0.145}
    r metal1 [expr {$f0-$hc}] [expr {$gy-0.115}] [expr {$fn+$hc}] [expr {$gy+0.115}]
    if {$l >= 0.5} {
        set xg $f0
    } else {
        # short gate: take the contact out past the ring's left side
        set xg [expr {$cx - $hx - 0.75}]
        r metal1 [expr {$xg-0.18}] [expr {$gy-0.115}] $f0 [expr {$gy+0.115}]
        # the upper poly contact's metal1 alone is under the minimum area (met1.6)
        set gt [expr {$cy + $w/2.0 + $g2pc}]
        r metal1 [expr {$f0-0.2}] [expr {$gt-0.115}] [expr {$f0+0.2}] [expr {$gt+0.115}]
    }
    v1h $xg $gy
    stub_dn $gate $xg $gy
    # guard ring (body): its right side carries metal1
    v1v [expr {$cx + $hx}] $cy
    stub_dn $body [expr {$cx + $hx}] $cy
    set X [expr {$cx + $hx + $gap}]
}
# the switch group centred over the array's middle (the K ends are at strips 51 to 63)
set X [expr {$acx - [rowwidth $switches]/2.0 - [rowwidth $pmos]}]
set xrow0 $X
foreach {n k w l nf e o g b} "$pmos $switches $nmos" {mos $n $k $w $l $nf $e $o $g $b}

# ---- the trim section and the tap tree, below the array ---------------------------------------
# Trim row: R1's 64 half units (res_high_po_1p41, l = 39.55, half a unit's resistance with the
# heads) in one serpentine, with two half-unit dummies at each end, centred under the array. Strip
# j (0 at the right) holds the half unit from P<j> up to P<j+1>; P0 is the bottom of strip 0, P<k>
# the join of strips k - 1 and k (top for odd k, bottom for even), OUT the bottom of strip 63.
# Tap k leaves its head at u(k), the join's middle, on metal2 straight to its first-level gate.
# Tree: the odd taps' gates above the row, the even taps' (and OUT's) below, one column a tap at
# two strips' pitch; each column a transmission gate, its NFET next to the row and its PFET
# beyond a channel that both reach (NG<a>, the GB lines, VDD, VSS). The line receivers close
# each side's rows; NG<a> crosses the row on metal4 to the second level (V<a> and line receiver
# LA<a>, under group a) beyond the lower side. TAP is taken there alone.
# Tree channels: the nets of one list share a y (groups' local segments, which never overlap);
# at any x an NFET's net lies on the NFET's side of a PFET's.
set lh 39.55
set nh 68
set cpitch [expr {2*$rpitch}]   ;# one column a tap of one side
proc tx {j} { global tcx rpitch; return [expr {$tcx + (31.5 - $j)*$rpitch}] }
proc u {k} { return [expr {[tx 0] + 0.945 - 1.89*$k}] }
# tree devices: placed row by row, wired once every channel is known
set tdevs {}
proc tplace {ch dir name kind w l xc ytop nets} {
    global tdevs
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 viagr 100
    lassign [centre $name] cx cy top right
    set h [expr {2*($top - $cy)}]
    moveto $name [expr {$xc - ($right - $cx)}] [expr {$ytop - $h}]
    lappend tdevs [list $ch $dir $name $kind $w $l $nets]
    return [expr {$ytop - $h}]
}
proc tstub {ch net x y0} {
    global ytrk xs
    set yt $ytrk($ch,$net)
    r metal2 [expr {$x-0.13}] [expr {min($yt,$y0)}] [expr {$x+0.13}] [expr {max($yt,$y0)}]
    v2 $x $yt
    lappend xs($ch,$net) $x
}
# a channel's tracks from ytop down, one y a list of nets
proc tchannel {ch ytop rows} {
    global ytrk xs pitch_trk tch
    set k 0
    foreach row $rows {
        foreach net $row {set ytrk($ch,$net) [expr {$ytop - $k*$pitch_trk}]; set xs($ch,$net) {}}
        incr k
    }
    lappend tch $ch
    return [expr {$ytop - ($k-1)*$pitch_trk}]
}
# one device's wiring: strips (net "-": the tap, drawn apart), the gate taken out past the ring's
# left side from the poly contact on the channel's side, the ring from its right side
proc twire {ch dir name kind w l nets} {
    lassign [centre $name] cx cy
    lassign $nets left right gate body
    set p [fpitch $l 1]
    set hx [halfx $l 1]
    if {[string match nfet* $kind]} {set g2pc 0.275} else {set g2pc 0.32}
    foreach {x net} [list [expr {$cx - $p/2}] $left [expr {$cx + $p/2}] $right] {
        v1v $x $cy
        if {$net ne "-"} {tstub $ch $net $x $cy}
    }
    set gl [expr {$cy - $w/2.0 - $g2pc}]
    set gu [expr {$cy + $w/2.0 + $g2pc}]
    if {$dir eq "dn"} {set gy $gl; set go $gu} else {set gy $gu; set go $gl}
    set hc [expr {max($l/2.0 - 0.02, 0.145)}]
    set xg [expr {$cx - $hx - 0.75}]
    r metal1 [expr {$xg-0.18}] [expr {$gy-0.115}] [expr {$cx+$hc}] [expr {$gy+0.115}]
    if {$l < 0.5} {r metal1 [expr {$cx-0.2}] [expr {$go-0.115}] [expr {$cx+0.2}] [expr {$go+0.115}]}
    v1h $xg $gy
    tstub $ch $gate $xg $gy
    v1v [expr {$cx+$hx}] $cy
    tstub $ch $body [expr {$cx+$hx}] $cy
}
# columns: {x nfet-name pfet-name l_n l_p nets_n nets_p}, x the column's middle (a gate's left strip
# 0.395 um left of it)
set tcx $acx
set colt {}; set colb {}; set col2 {}
for {set k 0} {$k <= 64} {incr k} {
    set a [expr {$k / 8}]; set b [expr {$k % 8}]
    set c [list [expr {[u $k] + 0.395}] TN$k TP$k 0.5 0.5 [list - NG$a GB${b}T VSS] [list - NG$a GB${b}B VDD]]
    if {$k % 2} {lappend colt $c} else {lappend colb $c}
}
# a line receiver: two columns, IN -> B (first inverter) -> T
proc lin {x0 dx pre in b t} {
    return [list \
        [list $x0 ${pre}Na ${pre}Pa 0.15 0.35 [list VSS $b $in VSS] [list VDD $b $in VDD]] \
        [list [expr {$x0 + $dx}] ${pre}Nb ${pre}Pb 0.15 0.35 [list VSS $t $b VSS] [list VDD $t $b VDD]]]
}
set m 1
foreach b {1 3 5 7} {
    lappend colt {*}[lin [expr {[u 63] + 0.395 - $m*$cpitch}] [expr {-$cpitch}] LB$b GB$b GB${b}B GB${b}T]
    incr m 2
}
set m 1
foreach b {0 2 4 6} {
    lappend colb {*}[lin [expr {[u 64] + 0.395 - $m*$cpitch}] [expr {-$cpitch}] LB$b GB$b GB${b}B GB${b}T]
    incr m 2
}
for {set a 0} {$a <= 8} {incr a} {
    set x [expr {[u [expr {8*$a + 1}]] + 0.395}]
    lappend col2 [list $x V${a}n V${a}p 0.5 0.5 [list NG$a TAP GA${a}T VSS] [list NG$a TAP GA${a}B VDD]]
    lappend col2 {*}[lin [expr {$x - $cpitch}] [expr {-$cpitch}] LA$a GA$a GA${a}B GA${a}T]
}
# rows, from the array down
set ybot_a [expr {$ring_bot - 0.265}]
set yjog [expr {$ybot_a - 1.5}]         ;# P0's metal3 jog to the trim row
proc trow {cols ch dir which ytop} {
    set lo 1e9
    foreach c $cols {
        lassign $c x nn pn ln lp netn netp
        if {$which eq "n"} {
            set y [tplace $ch $dir $nn nfet_01v8 0.42 $ln $x $ytop $netn]
        } else {
            set y [tplace $ch $dir $pn pfet_01v8 0.84 $lp $x $ytop $netp]
        }
        set lo [expr {min($lo, $y)}]
    }
    return $lo
}
# one n-well under a PFET row (every well on VDD; the rings sit closer than the wells' spacing)
proc pwell {cols} {
    set l 1e9; set r -1e9; set b 1e9; set t -1e9
    foreach c $cols {
        lassign [centre [lindex $c 2]] cx cy top right
        set l [expr {min($l, 2*$cx - $right)}]; set r [expr {max($r, $right)}]
        set b [expr {min($b, 2*$cy - $top)}]; set t [expr {max($t, $top)}]
    }
    r nwell $l $b $r $t
}
set gbt {GB1 GB3 GB5 GB7}
set gbb {GB0 GB2 GB4 GB6}
set ngs0 {NG0 NG1 NG2 NG3 NG4 NG5 NG6 NG7}
set ngs {NG0 NG1 NG2 NG3 NG4 NG5 NG6 NG7 NG8}
set y [trow $colt ct dn p [expr {$yjog - 1.5}]]
set y [tchannel ct [expr {$y - 1.8}] [list VDD {*}[lmap b $gbt {set x ${b}B}] {*}$gbt $ngs0 \
    {*}[lmap b $gbt {set x ${b}T}] VSS]]
set y [trow $colt ct up n [expr {$y - 1.8}]]
# the trim row
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 trim l $lh nx $nh viagl 100 viagr 100
lassign [centre trim] c0 cy0 top0 right0
moveto trim [expr {$acx - ($right0 - $c0)}] [expr {$y - 1.5 - 2*($top0 - $cy0)}]
lassign [centre trim] tcx tcy ttop tright
if {abs($tcx - $acx) > 0.003} {puts "filam_tia_core: trim row centre off by [expr {$tcx - $acx}] um"}
set tcx $acx
set tring_top [expr {$ttop - 0.265}]
set tring_bot [expr {2*$tcy - $tring_top}]
set tring_l [expr {$tcx - ($nh-1)/2.0*$rpitch - 1.27}]
set tring_r [expr {$tcx + ($nh-1)/2.0*$rpitch + 1.27}]
set y [expr {2*$tcy - $ttop}]
set y [trow $colb cb dn n [expr {$y - 1.5}]]
set y [tchannel cb [expr {$y - 1.8}] [list VSS {*}[lmap b $gbb {set x ${b}T}] $ngs {*}$gbb \
    {*}[lmap b $gbb {set x ${b}B}] VDD]]
set y [trow $colb cb up p [expr {$y - 1.8}]]
set y [trow $col2 c2 dn n [expr {$y - 2.5}]]
set gat {}; set gab {}; set gai {}
for {set a 0} {$a <= 8} {incr a} {lappend gat GA${a}T; lappend gab GA${a}B; lappend gai GA$a}
set y [tchannel c2 [expr {$y - 1.8}] [list VSS $gat $ngs TAP $gai $gab VDD]]
set y [trow $col2 c2 up p [expr {$y - 1.8}]]
foreach cols [list $colt $colb $col2] {pwell $cols}
foreach d $tdevs {twire {*}$d}
# trim heads: joins, free ends, dummies
set tht1 [expr {$tring_top - 2.7}]
set tht2 [expr {$tring_top - 0.595}]
set thb1 [expr {$tring_bot + 0.595}]
set thb2 [expr {$tring_bot + 2.7}]
proc tjoin {ja jb end} {
    global tht1 tht2 thb1 thb2
    if {$end eq "t"} {set y1 $tht1; set y2 $tht2} else {set y1 $thb1; set y2 $thb2}
    r metal1 [expr {min([tx $ja],[tx $jb])-0.655}] $y1 [expr {max([tx $ja],[tx $jb])+0.655}] $y2
}
for {set k 1} {$k <= 63} {incr k} {tjoin [expr {$k-1}] $k [expr {$k % 2 ? "t" : "b"}]}
# P0 and OUT: the free ends' heads widened to their tap's line
r metal1 [expr {[tx 0]-0.655}] $thb1 [expr {[u 0]+0.13}] $thb2
r metal1 [expr {[u 64]-0.13}] $thb1 [expr {[tx 63]+0.655}] $thb2
foreach {ja jb} {-2 -1 64 65} {tjoin $ja $jb t; tjoin $ja $jb b}
r metal1 [expr {$tring_l-0.115}] $tht1 [expr {[tx 65]+0.655}] $tht2
r metal1 [expr {$tring_l-0.115}] $thb1 [expr {[tx 65]+0.655}] $thb2
r metal1 [expr {[tx -2]-0.655}] $tht1 [expr {$tring_r+0.115}] $tht2
r metal1 [expr {[tx -2]-0.655}] $thb1 [expr {$tring_r+0.115}] $thb2
# taps: each head's metal2 line through its NFET's left strip to its PFET's
foreach c [concat $colt $colb] {
    set nn [lindex $c 1]
    if {![string match TN* $nn]} continue
    set k [string range $nn 2 end]
    if {$k % 2} {set yh [expr {$tring_top - 1.0}]} else {set yh [expr {$tring_bot + 1.0}]}
    v1v [u $k] $yh
    lassign [centre TP$k] pcx pcy
    r metal2 [expr {[u $k]-0.13}] [expr {min($yh,$pcy)}] [expr {[u $k]+0.13}] [expr {max($yh,$pcy)}]
}
# NG<a> across the row to the second level (metal4), one riser a group between its taps
proc riser {x chs nets} {
    global ytrk xs
    set ys {}
    foreach ch $chs net $nets {lappend ys $ytrk($ch,$net); v3 $x $ytrk($ch,$net); lappend xs($ch,$net) $x}
    r metal4 [expr {$x-0.23}] [tcl::mathfunc::min {*}$ys] [expr {$x+0.23}] [tcl::mathfunc::max {*}$ys]
}
for {set a 0} {$a < 8} {incr a} {
    riser [expr {[u [expr {8*$a+2}]] - 0.155}] {ct cb c2} [list NG$a NG$a NG$a]
}
riser [expr {[u 64] + 1.34}] {cb c2} {NG8 NG8}
# P0: from the trim row's P0 head up, a metal3 jog, up to R1's P0 head (bottom of 39)
set yp [expr {$tring_bot + 1.9}]
stack [tx 0] $yp
r metal4 [expr {[tx 0]-0.23}] $yp [expr {[tx 0]+0.23}] $yjog
v3 [tx 0] $yjog
r metal3 [tx 0] [expr {$yjog-0.23}] [sq 39] [expr {$yjog+0.23}]
v3 [sq 39] $yjog
stack [sq 39] $ybs
r metal4 [expr {[sq 39]-0.23}] $yjog [expr {[sq 39]+0.23}] $ybs
# OUT: R1's OUT end (the trim row's) on the output's force track
stack [tx 63] $yp
stub_up OUTF [tx 63] $yp
# VSS and VDD: two metal4 spines left of the tree, from each channel's track up to the channel's;
# the trim row's ring on the VSS spine
set xl 1e9
foreach d $tdevs {
    lassign [centre [lindex $d 2]] cx cy top right
    set xl [expr {min($xl, 2*$cx - $right)}]
}
set xvss [expr {$xl - 1.5}]
set xvdd [expr {$xvss - 1.2}]
foreach {net x} [list VSS $xvss VDD $xvdd] {
    riser $x {ct cb c2} [list $net $net $net]
    stub_up $net $x $ytrk(c2,$net)
}
stack $tring_l $tcy
r metal4 $xvss [expr {$tcy-0.23}] $tring_l [expr {$tcy+0.23}]
# the tree's tracks
foreach ch $tch {
    foreach key [array names xs $ch,*] {
        if {[llength $xs($key)] == 0} {puts "filam_tia_core: $key has no stub"; continue}
        set lo [tcl::mathfunc::min {*}$xs($key)]
        set hi [tcl::mathfunc::max {*}$xs($key)]
        set ttrk($key) [list [expr {$lo - 0.6}] [expr {$hi + 0.6}]]
        r metal3 [expr {$lo - 0.6}] [expr {$ytrk($key) - $wtrk/2}] [expr {$hi + 0.6}] [expr {$ytrk($key) + $wtrk/2}]
    }
    # segments that share a y must not meet
    foreach k1 [array names ttrk $ch,*] {
        foreach k2 [array names ttrk $ch,*] {
            if {$k1 ne $k2 && $ytrk($k1) == $ytrk($k2)} {
                lassign $ttrk($k1) a1 b1; lassign $ttrk($k2) a2 b2
                if {$a1 < $b2 + 0.3 && $a2 < $b1 + 0.3} {puts "filam_tia_core: $k1 meets $k2"}
            }
        }
    }
}

# ---- tracks, then the ports on them (the schematic's order) -----------------------------------
set xmin 1e9
foreach net $tracks {
    set lo [tcl::mathfunc::min {*}$xs($net)]
    set hi [tcl::mathfunc::max {*}$xs($net)]
    set trk($net) [list [expr {$lo - 0.6}] [expr {$hi + 0.6}]]
    r metal3 [expr {$lo - 0.6}] [expr {$ytrk($net) - $wtrk/2}] [expr {$hi + 0.6}] [expr {$ytrk($net) + $wtrk/2}]
}
set n 1
foreach net {VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 SNSN SNS} {
    set xl [lindex $trk($net) 0]
    r metal3 $xl [expr {$ytrk($net) - $wtrk/2}] [expr {$xl + 0.4}] [expr {$ytrk($net) + $wtrk/2}]
    box values [iu $xl] [iu [expr {$ytrk($net) - $wtrk/2}]] [iu [expr {$xl + 0.4}]] [iu [expr {$ytrk($net) + $wtrk/2}]]
    label $net c metal3
    port make $n
    incr n
}
# the tree's ports, on their tracks: TAP, GA0 .. GA8 (second level), GB0 .. GB7 (each side's)
set tports [list c2,TAP]
for {set a 0} {$a <= 8} {incr a} {lappend tports c2,GA$a}
for {set b 0} {$b <= 7} {incr b} {lappend tports [expr {$b % 2 ? "ct" : "cb"}],GB$b}
foreach key $tports {
    set xl [lindex $ttrk($key) 0]
    box values [iu $xl] [iu [expr {$ytrk($key) - $wtrk/2}]] [iu [expr {$xl + 0.4}]] [iu [expr {$ytrk($key) + $wtrk/2}]]
    label [lindex [split $key ,] 1] c metal3
    port make $n
    incr n
}

# ---- write the GDS first (a drc check before it lost the resistor's RPM layer) ---------------
file mkdir build/gds
gds write build/gds/filam_tia_core.gds
puts "filam_tia_core: GDS written"
quit -noprompt
