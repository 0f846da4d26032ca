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
#   bottom  the feedback array (115 res_high_po_1p41 units in one row, two dummies at each end),
#           the nulling resistor Rz, then the MIMs Cc, Cf1, Cf2, Cf3; their terminals rise to the
#           channel on metal4 (via3) from the resistor heads and the MIM plates
# Matching: the lvt pair and the folding sinks are split in halves placed A B B A; the PMOS
# cascode mirror's pairs are whole devices side by side, MKD MKX then MMX MMD (halves of W = 2
# would move both devices' thresholds and cost the diode-side cascode its headroom at ff_hot:
# doc/failures/tia_mirror_halves_headroom.md); R2's ten units sit five on each side of R3's one,
# in the middle of R1's hundred, so every range shares one centroid; the Kelvin switches sit
# above the array's middle, where every range's K end is.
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

# ---- feedback array: 115 identical 15 kOhm units in one row -----------------------------------
# strip i (0 = left): 0,1 dummies | 2..51 R1 (K1 end at 51) | 52..56 R2 | 57 R3 | 58..62 R2 |
# 63..112 R1 (OUT end at 63) | 113,114 dummies; R3: K3 at the top, OUT at the bottom.
set nunits 115
set lu 64.1     ;# the generator's l: a drawn body of 63.94 um, extracted as l = 64.1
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
set ytj [expr {$ring_top - 2.25}]   ;# jumpers, inner part of a head
set ybs [expr {$ring_bot + 1.045}]
set ybj [expr {$ring_bot + 2.25}]
proc sx {i} { global acx nunits rpitch; return [expr {$acx + ($i - ($nunits-1)/2.0)*$rpitch}] }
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
# a metal2 jumper over other heads, via1 on both ends
proc jump {i j y} {
    v1h [sx $i] $y
    v1h [sx $j] $y
    r metal2 [sx $i] [expr {$y-0.13}] [sx $j] [expr {$y+0.13}]
}
set r1a {}; for {set i 51} {$i >= 2} {incr i -1} {lappend r1a $i}
set r1b {}; for {set i 112} {$i >= 63} {incr i -1} {lappend r1b $i}
chain $r1a b                 ;# K1 at the top of 51 ... free top end at 2
jump 2 112 $ytj              ;# R1's two halves
chain $r1b b                 ;# enters the top of 112 ... OUT at the top of 63
chain {52 53 54 55 56} b     ;# OUT at the top of 52 ... free bottom end at 56
jump 56 58 $ybj              ;# over R3
chain {58 59 60 61 62} t     ;# enters the bottom of 58 ... K2 at the top of 62
# dummies: both heads and the guard ring on VSS
foreach {a b} {0 1 113 114} {hjoin $a $b t; hjoin $a $b b}
r metal1 [expr {$ring_l-0.115}] $ht1 [expr {[sx 0]+0.655}] $ht2
r metal1 [expr {$ring_l-0.115}] $hb1 [expr {[sx 0]+0.655}] $hb2
r metal1 [expr {[sx 114]-0.655}] $ht1 [expr {$ring_r+0.115}] $ht2
r metal1 [expr {[sx 114]-0.655}] $hb1 [expr {$ring_r+0.115}] $hb2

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
foreach {i k} {51 1 57 3 62 2} {
    mstack [expr {[sx $i]-$dks}] $yt1 $yt2
    stub_up K${k}F [expr {[sx $i]-$dks}] $yt2
    mstack [expr {[sx $i]+$dks}] $yt1 $yt2
    stub_up K$k [expr {[sx $i]+$dks}] $yt2
}
foreach i {52 63} {
    mstack [sx $i] $yt1 $yt2
    stub_up OUTF [sx $i] $yt2
}
stack [sx 0] $yts
stub_up VSS [sx 0] $yts
# R3's OUT end, at the bottom: the output's force (left) and the port's sense (right), each
# with a metal4 jog to a gap one strip away (clear of the K3 risers above), then up
set ybm [expr {($yb1 + $yb2)/2.0}]
foreach {side net} {-1 OUTF 1 OUT} {
    set xa [expr {[sx 57] + $side*$dks}]
    set xj [expr {[sx 57] + $side*1.5*$rpitch}]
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
    MPO  pfet_01v8     5 1 8 VDD OUTF X VDD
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

# ---- write the GDS first (a drc check before it lost the resistor's RPM layer) ---------------
file mkdir build/gds
gds write build/gds/filam_tia_core.gds
puts "filam_tia_core: GDS written"
quit -noprompt
