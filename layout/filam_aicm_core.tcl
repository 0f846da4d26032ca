# filam_aicm_core: layout of the active input mirror's core (spice/filam_aicm_core.spice).
# Run from the project root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/filam_aicm_core.tcl
# Writes build/gds/filam_aicm_core.gds.
#
# Every device is the kit's generated single-finger device with its own tap ring (guard 1).
# Rows, bottom to top:
#   NM  NMOS mirror, common-centroid with dummies: d o1 o2 in o3 o4 d (MN_in at the centre)
#   NS  small NMOS: OTA mirrors, steering pair, then the CAL inverters
#   PS  small PMOS: lvt pair A B B A (interdigitated, common-centroid), PMOS mirror in the OTA's
#       n-well; the CAL inverters in an n-well of their own
#   R1..R4  the 8/16 PMOS unit array (bias diode, keep-alive, OTA tail), one n-well, dummy
#       columns at both ends, every unit in the same orientation (source east, drain west):
#         R4   d  k1t  b1   k3t  t1   b3   d
#         R3   d  k1   k0t  k3   t2   b4   d
#         R2   d  k2t  k0   k4t  t3   d    d
#         R1   d  k2   b2   k4   t4   b5   d
#       each series stack in one column (keep-alive: kN at the drain, kNt at VDD; tail: t4 at
#       TAIL ... t1 at VDD), k0 at the centroid of k1..k4, the tail's centroid beside the diode's.
# Wiring: source and drain leave each device on a metal1 strip at its centre line to a via in
# the gap beside it, gates from their poly-contact pads; metal2 runs vertically from every
# terminal to its net's metal3 track in the channel above or below the row. A track runs only
# over its pins and its riser, the metal2 lane that joins a net's tracks: G, IN and the OTA's
# nodes west of the rows, RUN, CAL and CALT east of the inverters, VDD and IB_A east of the
# array, D4 in the array's gap between columns 2 and 3, TAIL in the gap between the two n-wells
# of row PS, VSS east of the mirror (its track above the mirror shields IN and G from D4).
# RUN, CAL and CALT live only in the channel between NS and PS, over the steering pair and the
# inverters, with a VDD track between them and SUM below and G above.
# Each tap ring has metal1 over one side and half of the two others with an mcon every 0.48 um,
# and two via1 at its corner (one on rings under 2.4 um tall). The Miller MIM (two 27.4 um
# squares, top plate G, bottom plate IN) sits at the west, reached on metal4.

set gds_out build/gds/filam_aicm_core.gds

load filam_aicm_core
units internal
box values 0 0 0 0

# ---- drawing helpers (all coordinates in um) ----------------------------------------------
proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vias with 0.05 um of metal around each (kit notes: enclose every via by 0.05 um)
proc v1 {x y} { sq via1 $x $y 0.13; sq m1 $x $y 0.18; sq m2 $x $y 0.18 }
proc v2 {x y} { sq via2 $x $y 0.14; sq m2 $x $y 0.19; sq m3 $x $y 0.19 }
proc v3 {x y} { sq via3 $x $y 0.16; sq m3 $x $y 0.21; sq m4 $x $y 0.21 }

# Every metal2 segment is recorded with its net (or its track) so that the script refuses to
# write a layout in which two nets' metal2 would touch; every track keeps the x of its pins.
set M2 {}
proc m2seg {x ya yb net} {
    global M2
    lappend M2 [list $x [expr {min($ya,$yb)}] [expr {max($ya,$yb)}] $net]
}
proc netat {y} {
    global NETY
    if {[info exists NETY($y)]} { return $NETY($y) }
    return "y$y"
}
# metal2 from the via at (x, y1) to a via2 on the track at y2; y0 (optional) extends the
# metal2 past y1 to a second via1
proc stub {x y1 y2 {y0 ""}} {
    global PX
    if {$y0 eq ""} { set y0 $y1 }
    set ya [expr {min($y0,min($y1,$y2))}]
    set yb [expr {max($y0,max($y1,$y2))}]
    r m2 [expr {$x-0.15}] $ya [expr {$x+0.15}] $yb
    v2 $x $y2
    lappend PX($y2) $x
    m2seg $x $ya $yb [netat $y2]
}
# metal3 track
proc trk {y x1 x2} { r m3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }

# ---- device placement ------------------------------------------------------------------------
# dev NAME TYPE W L X Y: generated device with its bounding box's lower-left at (X, Y). Returns
# its geometry, taken from the placed box and the parameters: centre, tap-ring centre line
# (the box less sub_surround + contact/2 = 0.265 um), and the terminal positions.
set GAP 2.4
proc dev {name type w l x y} {
    global D
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name w $w l $l nf 1 guard 1
    set b [box values]
    set x1 [expr {[lindex $b 0]/200.0}]
    set y1 [expr {[lindex $b 1]/200.0}]
    set x2 [expr {[lindex $b 2]/200.0}]
    set y2 [expr {[lindex $b 3]/200.0}]
    set cx [expr {($x1+$x2)/2.0}]
    set cy [expr {($y1+$y2)/2.0}]
    set rx [expr {($x2-$x1)/2.0-0.265}]
    set ry [expr {($y2-$y1)/2.0-0.265}]
    # source/drain contact columns at L/2 + gate_to_diffcont; gate pads 0.51 um inside the ring
    set D($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 cx $cx cy $cy rx $rx ry $ry \
        l $l sdx [expr {$l/2.0+0.145}] gy [expr {$ry-0.51}]]
    return $x2
}
proc g {name key} { global D; return [dict get $D($name) $key] }

# terminal of a device to a track at ytrk. term: w (west diffusion), e (east diffusion),
# gt / gb (gate from its top / bottom pad)
proc con {name term ytrk} {
    set cx [g $name cx]; set cy [g $name cy]
    switch $term {
        w - e {
            if {$term eq "w"} {
                set xc [expr {$cx-[g $name sdx]}]; set xv [expr {[g $name x1]-0.6}]
            } else {
                set xc [expr {$cx+[g $name sdx]}]; set xv [expr {[g $name x2]+0.6}]
            }
            r m1 [expr {min($xc,$xv)}] [expr {$cy-0.115}] [expr {max($xc,$xv)}] [expr {$cy+0.115}]
            v1 $xv $cy
            stub $xv $cy $ytrk
            return $xv
        }
        gt - gb {
            set s [expr {$term eq "gt" ? 1 : -1}]
            set yv [expr {$cy+$s*([g $name gy]+0.1)}]
            v1 $cx $yv
            stub $cx $yv $ytrk
            # a short gate's unused pad alone is under the metal1 minimum area: widen its
            # metal1 sideways (not outward, where the tap ring's metal1 may run)
            if {[g $name l] < 1.0} {
                set yp [expr {$cy-$s*[g $name gy]}]
                r m1 [expr {$cx-0.25}] [expr {$yp-0.115}] [expr {$cx+0.25}] [expr {$yp+0.115}]
            }
            return $cx
        }
    }
}

# tap ring to the track at ytrk: metal1 over the ring's top (side t) or bottom (b) and over
# the two vertical sides up to 0.45 um of the centre line (where the source and drain strips
# cross the ring), an mcon every 0.48 um or less; two via1 at the corner, metal2 to the track.
# The side is the one away from the gate's via.
proc ring {name side ytrk} {
    set cx [g $name cx]; set cy [g $name cy]; set rx [g $name rx]; set ry [g $name ry]
    set s [expr {$side eq "t" ? 1 : -1}]
    set yr [expr {$cy+$s*$ry}]
    set ye [expr {$cy+$s*0.45}]
    r m1 [expr {$cx-$rx-0.145}] [expr {$yr-0.145}] [expr {$cx+$rx+0.145}] [expr {$yr+0.145}]
    foreach xs [list [expr {$cx-$rx}] [expr {$cx+$rx}]] {
        r m1 [expr {$xs-0.145}] [expr {min($yr,$ye)}] [expr {$xs+0.145}] [expr {max($yr,$ye)}]
    }
    set n [expr {int(floor(2.0*$rx/0.48))}]
    if {$n < 1} { set n 1 }
    set p [expr {2.0*$rx/$n}]
    for {set i 0} {$i <= $n} {incr i} { sq viali [expr {$cx-$rx+$i*$p}] $yr 0.085 }
    set m [expr {int(floor(($ry-0.595)/0.48))}]
    for {set j 1} {$j <= $m} {incr j} {
        foreach xs [list [expr {$cx-$rx}] [expr {$cx+$rx}]] {
            sq viali $xs [expr {$yr-$s*$j*0.48}] 0.085
        }
    }
    set xr [expr {$cx-$rx}]
    v1 $xr $yr
    if {$ry >= 1.2} {
        set y0 [expr {$yr-$s*0.6}]
        v1 $xr $y0
        stub $xr $yr $ytrk $y0
    } else {
        stub $xr $yr $ytrk
    }
    return $xr
}

set PF sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set NF sky130_fd_pr__nfet_01v8
set TP 0.8   ;# track pitch

# each channel: the lower row's tracks below the upper row's, so that no metal2 stub from
# below overlaps one from above; a net's tracks are joined by its riser
set TR {}
proc tracks {ch y0 nets} {
    global t TP TR NETY
    set i 0
    foreach net $nets {
        set t($ch,$net) [expr {$y0+$i*$TP}]
        set NETY($t($ch,$net)) $net
        lappend TR [list $net $t($ch,$net)]
        incr i
    }
    return [expr {$y0+$i*$TP}]
}

# ---- row NM: NMOS mirror, unit W = 16, L = 8 ------------------------------------------------
set y0 0.0
set yC0 [expr {$y0-1.6}]         ;# VSS track below the row
set x 0.0
foreach n {MNd1 MNo1 MNo2 MNin MNo3 MNo4 MNd2} {
    set x [expr {[dev $n $NF 16 8 $x $y0]+$GAP}]
}
set ytop_nm [g MNin y2]
tracks C0 $yC0 {VSS}
set yC1 [expr {$ytop_nm+1.6}]
set yC1h [tracks C1 $yC1 {D4 VSS IN G}]
tracks C1h $yC1h {VSS G D4}
foreach n {MNd1 MNd2} {
    con $n w $yC0; con $n e $yC0; con $n gb $yC0; ring $n t $yC0
}
foreach n {MNo1 MNo2 MNo3 MNo4} {
    con $n w $t(C1,D4); con $n e $yC0; con $n gt $t(C1,G); ring $n b $yC0
}
con MNin w $t(C1,IN); con MNin e $yC0; con MNin gt $t(C1,G); ring MNin b $yC0
set xmax_nm [g MNd2 x2]

# ---- row NS: small NMOS -----------------------------------------------------------------------
set y1 [expr {$t(C1h,D4)+1.6}]
set x 0.0
foreach {n w l} {MNa1 1 2 MNa2 1 2 MNa3 1 2 MNa4 1 2 MSr 10 0.15 MSc 2 0.15} {
    set x [expr {[dev $n $NF $w $l $x $y1]+$GAP}]
}
set xns_an $x
set ytop_ns 0
foreach n {MNa1 MNa2 MNa3 MNa4 MSr MSc} { set ytop_ns [expr {max($ytop_ns,[g $n y2])}] }
set yC2 [expr {$ytop_ns+1.6}]
set yC2h [tracks C2 $yC2 {N1 N2 P3 SUM VDD CALT RUN CAL}]
tracks C2h $yC2h {CALT RUN CAL VDD G TAIL P3 N1 N2}

# ---- row PS: small PMOS; then the CAL inverters of both rows at the same x, east of the OTA's
# n-well by the TAIL riser's gap (wider than the 1.27 um that n-wells keep apart) -----------------
set y2 [expr {$t(C2h,N2)+2.0}]
set x 0.0
foreach {n ty w l} [list MA1a $PL 2 2 MA2a $PL 2 2 MA2b $PL 2 2 MA1b $PL 2 2 \
        MPa3 $PF 1 2 MPa4 $PF 1 2] {
    set x [expr {[dev $n $ty $w $l $x $y2]+$GAP}]
}
set xdig [expr {max($xns_an, [g MPa4 x2]+5.0)}]
set x $xdig
foreach {n w l} {MI1n 0.5 0.15 MI2n 0.5 0.15} {
    set x [expr {[dev $n $NF $w $l $x $y1]+$GAP}]
    if {[g $n y2] > $ytop_ns} { error "$n reaches into the channel above row NS" }
}
set x $xdig
foreach {n w l} {MI1p 1 0.15 MI2p 1 0.15} {
    set x [expr {[dev $n $PF $w $l $x $y2]+$GAP}]
}
# NS wiring: sources to VSS and rings below; the rest up
foreach {n wn gn} {MNa1 N1 N1 MNa2 N2 N2 MNa3 P3 N2 MI1n RUN CAL MI2n CALT RUN} {
    con $n w $t(C2,$wn); con $n gt $t(C2,$gn); con $n e $t(C1h,VSS); ring $n b $t(C1h,VSS)
}
con MNa4 w $t(C1h,G); con MNa4 gt $t(C2,N1); con MNa4 e $t(C1h,VSS); ring MNa4 b $t(C1h,VSS)
con MSr w $t(C2,SUM); con MSr gt $t(C2,RUN); con MSr e $t(C1h,D4); ring MSr b $t(C1h,VSS)
con MSc w $t(C2,VDD); con MSc gt $t(C2,CALT); con MSc e $t(C1h,D4); ring MSc b $t(C1h,VSS)

# PS wiring: the OTA's n-well and the inverters' own
set ps_names {MA1a MA2a MA2b MA1b MPa3 MPa4 MI1p MI2p}
set ytop_ps 0
foreach n $ps_names { set ytop_ps [expr {max($ytop_ps,[g $n y2])}] }
r nwell [g MA1a x1] $y2 [g MPa4 x2] $ytop_ps
r nwell [g MI1p x1] $y2 [g MI2p x2] $ytop_ps
set yC3 [expr {$ytop_ps+1.6}]
set yC3h [tracks C3 $yC3 {VDD ING VREF}]
foreach {n dn gn} {MA1a N1 ING MA2a N2 VREF MA2b N2 VREF MA1b N1 ING} {
    con $n w $t(C2h,$dn); con $n gt $t(C3,$gn); con $n e $t(C2h,TAIL); ring $n b $t(C3,VDD)
}
foreach {n dn gn} {MPa3 P3 P3 MPa4 G P3 MI1p RUN CAL MI2p CALT RUN} {
    con $n w $t(C2h,$dn); con $n gb $t(C2h,$gn); con $n e $t(C3,VDD); ring $n t $t(C3,VDD)
}

# ---- rows R1..R4: the PMOS unit array, W = 8, L = 16 ---------------------------------------
# column by column, bottom row first; the dummies MPd* have every terminal on VDD
set AR {
    {MPd1 MPk2  MPb2  MPk4  MPt4 MPb5 MPd5}
    {MPd2 MPk2t MPk0  MPk4t MPt3 MPd8 MPd6}
    {MPd3 MPk1  MPk0t MPk3  MPt2 MPb4 MPd7}
    {MPd4 MPk1t MPb1  MPk3t MPt1 MPb3 MPd9}
}
# west and east nets of each unit (the west end is the drain side)
array set WE {
    MPk0 {IN K0}  MPk0t {K0 VDD}  MPk1 {D4 K1}  MPk1t {K1 VDD}  MPk2 {D4 K2}  MPk2t {K2 VDD}
    MPk3 {D4 K3}  MPk3t {K3 VDD}  MPk4 {D4 K4}  MPk4t {K4 VDD}
    MPt4 {TAIL T3}  MPt3 {T3 T2}  MPt2 {T2 T1}  MPt1 {T1 VDD}
    MPb1 {IB_A VDD} MPb2 {IB_A VDD} MPb3 {IB_A VDD} MPb4 {IB_A VDD} MPb5 {IB_A VDD}
}
# a wider gap than the rows below, so that the D4 riser runs between two columns
set GAPA 2.8
# channels: C3h below R1, J1..J3 between the rows (a jog level for the stacks' middle nodes),
# C4 above R4. Gates, rings and the other nets of R1 and R3 go down, of R2 and R4 up.
set y [expr {$yC3h}]
set y [tracks C3h $y {TAIL D4 IB_A VDD}]
set yrow(1) [expr {$y-$TP+1.6}]
for {set ri 1} {$ri <= 4} {incr ri} {
    set x 0.0
    foreach n [lindex $AR [expr {$ri-1}]] {
        set x [expr {[dev $n $PF 8 16 $x $yrow($ri)]+$GAPA}]
    }
    set ytop [g [lindex [lindex $AR [expr {$ri-1}]] 0] y2]
    switch $ri {
        1 - 3 {
            set yjog($ri) [expr {$ytop+1.0}]
            set NETY($yjog($ri)) J$ri
            set ynext [expr {$yjog($ri)+1.0}]
            if {$ri == 1} {
                set yrow(2) $ynext
            } else {
                set yrow(4) $ynext
            }
        }
        2 {
            set y [tracks J2lo [expr {$ytop+1.0}] {IN VDD IB_A}]
            set yjog(2) $y
            set NETY($yjog(2)) J2
            set y [tracks J2hi [expr {$y+$TP}] {IB_A VDD D4}]
            set yrow(3) [expr {$y-$TP+1.0}]
        }
        4 {
            tracks C4 [expr {$ytop+1.6}] {VDD IB_A}
        }
    }
}
set ch(1) C3h; set ch(2) J2lo; set ch(3) J2hi; set ch(4) C4
# the jog below row r (r = 2..4) and above row r (r = 1..3)
set jbelow(2) $yjog(1); set jbelow(3) $yjog(2); set jbelow(4) $yjog(3)
set jabove(1) $yjog(1); set jabove(2) $yjog(2); set jabove(3) $yjog(3)
for {set ri 1} {$ri <= 4} {incr ri} {
    set c $ch($ri)
    set gt [expr {$ri % 2 == 0 ? "gt" : "gb"}]
    set rs [expr {$ri % 2 == 0 ? "b" : "t"}]
    foreach n [lindex $AR [expr {$ri-1}]] {
        if {[string match MPd* $n]} {
            con $n w $t($c,VDD); con $n e $t($c,VDD); con $n $gt $t($c,VDD); ring $n $rs $t($c,VDD)
            continue
        }
        con $n $gt $t($c,IB_A); ring $n $rs $t($c,VDD)
        lassign $WE($n) wn en
        foreach {term net} [list w $wn e $en] {
            if {[regexp {^[KT][0-9]$} $net]} {
                # the stack's middle node: the jog between this unit and its neighbour
                set yj [expr {$term eq "e" ? $jabove($ri) : $jbelow($ri)}]
                set XJ($net,$term) [con $n $term $yj]
                set YJ($net) $yj
            } else {
                con $n $term $t($c,$net)
            }
        }
    }
}
# jogs: each from the lower unit's east via to the upper unit's west via, labelled with the
# schematic's name of the node (K0..K4, T1..T3) so that benches probe it there
foreach node {K0 K1 K2 K3 K4 T1 T2 T3} {
    set xa $XJ($node,e); set xb $XJ($node,w)
    trk $YJ($node) [expr {min($xa,$xb)-0.2}] [expr {max($xa,$xb)+0.2}]
    set xm [expr {($xa+$xb)/2.0}]
    box values ${xm}um $YJ($node)um ${xm}um $YJ($node)um
    label $node c metal3
}
set ytop_ar [g MPd4 y2]
set xmax_ar [g MPd9 x2]
r nwell [g MPd1 x1] [g MPd1 y1] $xmax_ar $ytop_ar

# ---- risers and tracks -------------------------------------------------------------------------
# lanes: west of every row for the nets that reach the MIM or the OTA's west end; east of the
# inverters for their nets; the TAIL lane between the two n-wells of row PS; the D4 lane in the
# array's gap between columns 2 and 3; VSS east of the mirror; VDD and IB_A east of the array
set LANE(N1) -1.5; set LANE(N2) -2.5; set LANE(P3) -3.5; set LANE(G) -4.5; set LANE(IN) -5.5
set xinv [expr {max([g MI2n x2],[g MI2p x2])}]
set LANE(CALT) [expr {$xinv+1.5}]; set LANE(RUN) [expr {$xinv+2.5}]; set LANE(CAL) [expr {$xinv+3.5}]
set LANE(TAIL) [expr {([g MPa4 x2]+[g MI1p x1])/2.0}]
set LANE(D4) [expr {([g MPk0 x2]+[g MPk4t x1])/2.0}]
set LANE(VSS) [expr {$xmax_nm+1.5}]
set xe [expr {max($xmax_ar,$xmax_nm)+2.0}]
set LANE(VDD) $xe; set LANE(IB_A) [expr {$xe+1.0}]
# the VDD tracks beside SUM and G also shield them: VDD in C2 from west of SUM's pin, VDD in
# C2h from G's end
lappend PX($t(C2,VDD)) [expr {[g MSr x1]-1.4}]
lappend PX($t(C2h,VDD)) [expr {[g MPa4 x1]-0.6}]
# VSS in C1 shields G and IN from D4 over D4's span (D4 swings ~0.7 V at release)
lappend PX($t(C1,VSS)) [expr {[g MNo1 x1]-1.4}]
# the MIM's plates land on IN and G in C1, at the west
lappend PX($t(C1,IN)) -10.5
lappend PX($t(C1,G)) -10.5
# SUM, the one pin of its track: room for its port label
lappend PX($t(C2,SUM)) [expr {[g MSr x1]-1.4}]

foreach tr $TR {
    lassign $tr net y
    lappend YS($net) $y
}
foreach net [array names YS] {
    if {[llength $YS($net)] < 2} continue
    if {![info exists LANE($net)]} { error "net $net has [llength $YS($net)] tracks and no lane" }
    set x $LANE($net)
    set ya [tcl::mathfunc::min {*}$YS($net)]
    set yb [tcl::mathfunc::max {*}$YS($net)]
    r m2 [expr {$x-0.15}] $ya [expr {$x+0.15}] $yb
    m2seg $x $ya $yb $net
    foreach y $YS($net) {
        # a pin's via2 on the track within 0.7 um of the lane: join it on metal2 instead of a
        # second via2 too near it
        set near ""
        if {[info exists PX($y)]} {
            foreach xp $PX($y) { if {abs($xp-$x) < 0.7} { set near $xp } }
        }
        if {$near ne ""} {
            r m2 [expr {min($x,$near)-0.19}] [expr {$y-0.19}] [expr {max($x,$near)+0.19}] [expr {$y+0.19}]
        } else {
            v2 $x $y
        }
        lappend PX($y) $x
    }
}
foreach tr $TR {
    lassign $tr net y
    if {![info exists PX($y)]} { error "track $net at $y has no pin" }
    set xa [expr {[tcl::mathfunc::min {*}$PX($y)]-0.2}]
    set xb [expr {[tcl::mathfunc::max {*}$PX($y)]+0.2}]
    if {$xb-$xa < 1.0} { set xb [expr {$xa+1.0}] }
    trk $y $xa $xb
    set XT($net,$y) $xa
}

# metal2 check: no two nets' segments nearer than 0.5 um in x where their y ranges meet
set bad 0
set nseg [llength $M2]
for {set i 0} {$i < $nseg} {incr i} {
    lassign [lindex $M2 $i] xa ya yb na
    for {set j [expr {$i+1}]} {$j < $nseg} {incr j} {
        lassign [lindex $M2 $j] xb yc yd nb
        if {$na eq $nb} continue
        if {abs($xa-$xb) >= 0.5} continue
        if {$yb+0.4 < $yc || $yd+0.4 < $ya} continue
        puts "metal2 conflict: $na at x $xa ($ya..$yb) and $nb at x $xb ($yc..$yd)"
        incr bad
    }
}
if {$bad > 0} {
    puts "filam_aicm_core: $bad metal2 conflicts, no GDS written"
    quit -noprompt
}

# ---- Miller capacitor: two 27.4 um MIM squares in parallel, G on metal4 at the west --------
set cw 27.4
box values 0 0 0 0
set xcap [expr {-8.0-4.0-31.0}]
set ycap [expr {$t(C1,IN)-14.0}]
foreach {n yo} [list XCc1 $ycap XCc2 [expr {$ycap+29.8}]] {
    box values ${xcap}um ${yo}um ${xcap}um ${yo}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $n w $cw l $cw
    set b [box values]
    set C($n) [list [expr {[lindex $b 0]/200.0}] [expr {[lindex $b 1]/200.0}] \
        [expr {[lindex $b 2]/200.0}] [expr {[lindex $b 3]/200.0}]]
}
lassign $C(XCc1) c1x1 c1y1 c1x2 c1y2
lassign $C(XCc2) c2x1 c2y1 c2x2 c2y2
# bottom plates: the generator's metal4 strip on the east edge (0.02 to 0.48 um inside the box)
r m4 [expr {$c1x2-0.46}] [expr {$c1y1+0.2}] [expr {$c1x2-0.04}] [expr {$c2y2-0.2}]
r m4 [expr {$c1x2-0.46}] [expr {$t(C1,IN)-0.25}] -10.0 [expr {$t(C1,IN)+0.25}]
v3 -10.2 $t(C1,IN)
# top plates (metal4 from 0.4 um inside the west edge): joined on the west, then round to G
r m4 [expr {$c1x1+0.5}] [expr {$c1y1+1.0}] [expr {$c1x1+1.5}] [expr {$c2y2-1.0}]
r m4 [expr {$c1x1-3.0}] [expr {$c2y2-2.0}] [expr {$c1x1+1.5}] [expr {$c2y2-1.0}]
r m4 [expr {$c1x1-3.0}] [expr {$c2y2-2.0}] [expr {$c1x1-2.0}] [expr {$c2y2+3.0}]
r m4 [expr {$c1x1-3.0}] [expr {$c2y2+2.0}] -7.5 [expr {$c2y2+3.0}]
r m4 -8.5 [expr {$t(C1,G)-0.25}] -7.5 [expr {$c2y2+3.0}]
v3 -8.0 $t(C1,G)

# the mirror gate keeps its schematic name in the extracted netlist (benches probe G)
box values -9.0um $t(C1,G)um -9.0um $t(C1,G)um
label G c metal3

# ---- ports, in the schematic's order: VDD VSS IN VREF SUM CAL IB_A ING -------------------------
# each label at the west end of its net's track
set i 1
foreach {net y} [list VDD $t(C4,VDD) VSS $yC0 IN $t(C1,IN) VREF $t(C3,VREF) SUM $t(C2,SUM) \
        CAL $t(C2,CAL) IB_A $t(C4,IB_A) ING $t(C3,ING)] {
    set xl $XT($net,$y)
    box values [expr {$xl+0.1}]um [expr {$y-0.1}]um [expr {$xl+0.3}]um [expr {$y+0.1}]um
    label $net c metal3
    port make $i
    incr i
}

select top cell
puts "filam_aicm_core bbox (um): [expr {[lindex [box values] 0]/200.0}] [expr {[lindex [box values] 1]/200.0}] [expr {[lindex [box values] 2]/200.0}] [expr {[lindex [box values] 3]/200.0}]"
# the GDS is written before any DRC in this session (kit notes)
gds write $gds_out
quit -noprompt
