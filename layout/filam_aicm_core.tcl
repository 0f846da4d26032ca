# filam_aicm_core: layout of the active input mirror's core (spice/filam_aicm_core.spice).
# Run from the project root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/filam_aicm_core.tcl
# Writes build/gds/filam_aicm_core.gds.
#
# Every device is the kit's generated single-finger device with its own tap ring (guard 1).
# Rows, bottom to top:
#   NM  NMOS mirror, common-centroid with dummies: d o1 o2 in o3 o4 d (MN_in at the centre)
#   NS  small NMOS: OTA mirrors, steering pair, CAL inverters
#   PS  small PMOS: OTA tail, lvt pair A B B A (interdigitated, common-centroid), PMOS mirror,
#       inverters
#   PB  keep-alive drain-side units, diode units: d k1 k2 b3 k0 b4 k3 k4 b5
#   PA  keep-alive VDD-side units, diode units:   d k1t k2t b1 k0t b2 k3t k4t d
#       (one 17-unit array; k0 sits at the centroid of k1..k4, each stack in one column)
# Wiring: source and drain leave each device on a metal1 strip at its centre line to a via in
# the gap beside it, gates from their poly-contact pads; metal2 runs vertically from every
# terminal to its net's metal3 track in the channel above or below the row; metal2 risers at
# the right join a net's tracks. The Miller MIM (two 27.4 um squares, top plate G, bottom
# plate IN) sits at the left, reached on metal4.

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
proc mc {x y} { sq viali $x $y 0.085; sq m1 $x $y 0.145 }
# metal2 stub from y1 to y2 at x, ending on a via2 at y2
proc stub {x y1 y2} {
    r m2 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}]
    v2 $x $y2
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
        sdx [expr {$l/2.0+0.145}] gy [expr {$ry-0.51}]]
    return $x2
}
proc g {name key} { global D; return [dict get $D($name) $key] }

# terminal of a device to a track at ytrk. term: w (west diffusion), e (east diffusion),
# gt / gb (gate from its top / bottom pad), rt / rb (tap ring from its top / bottom left corner)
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
            # metal1 over the unused pad at the other end, which alone is under the minimum
            # area on a short gate
            sq m1 $cx [expr {$cy-$s*([g $name gy]+0.1)}] 0.18
            return $cx
        }
        rt - rb {
            set s [expr {$term eq "rt" ? 1 : -1}]
            set xr [expr {$cx-[g $name rx]}]
            set yr [expr {$cy+$s*[g $name ry]}]
            mc $xr $yr
            v1 $xr $yr
            stub $xr $yr $ytrk
            return $xr
        }
    }
}

set PF sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set NF sky130_fd_pr__nfet_01v8
set TP 0.8   ;# track pitch

# ---- row NM: NMOS mirror, unit W = 16, L = 8 ------------------------------------------------
set y0 0.0
set yC0 [expr {$y0-1.6}]         ;# VSS track below the row
set x 0.0
foreach n {MNd1 MNo1 MNo2 MNin MNo3 MNo4 MNd2} {
    set x [expr {[dev $n $NF 16 8 $x $y0]+$GAP}]
}
set ytop_nm [g MNin y2]
# each channel: the lower row's tracks below the upper row's, so that no metal2 stub from
# below overlaps one from above; a net's tracks are joined by its riser
set TR {}
proc tracks {ch y0 nets} {
    global t TP TR
    set i 0
    foreach net $nets {
        set t($ch,$net) [expr {$y0+$i*$TP}]
        lappend TR [list $net $t($ch,$net)]
        incr i
    }
    return [expr {$y0+$i*$TP}]
}
tracks C0 $yC0 {VSS}
set yC1 [expr {$ytop_nm+1.6}]
set yC1h [tracks C1 $yC1 {D4 IN G}]
tracks C1h $yC1h {VSS G D4}
set xs {}
foreach n {MNd1 MNd2} {
    lappend xs [con $n w $yC0] [con $n e $yC0] [con $n gb $yC0] [con $n rb $yC0]
}
foreach n {MNo1 MNo2 MNo3 MNo4} {
    lappend xs [con $n w $t(C1,D4)] [con $n e $yC0] [con $n gt $t(C1,G)] [con $n rb $yC0]
}
lappend xs [con MNin w $t(C1,IN)] [con MNin e $yC0] [con MNin gt $t(C1,G)] [con MNin rb $yC0]
set xmax_nm [g MNd2 x2]

# ---- row NS: small NMOS -----------------------------------------------------------------------
set y1 [expr {$t(C1h,D4)+1.6}]
set x 0.0
foreach {n w l} {MNa1 1 2 MNa2 1 2 MNa3 1 2 MNa4 1 2 MSr 10 0.15 MSc 2 0.15 MI1n 0.5 0.15 MI2n 0.5 0.15} {
    set x [expr {[dev $n $NF $w $l $x $y1]+$GAP}]
}
set ytop_ns 0
foreach n {MNa1 MNa2 MNa3 MNa4 MSr MSc MI1n MI2n} { set ytop_ns [expr {max($ytop_ns,[g $n y2])}] }
set yC2 [expr {$ytop_ns+1.6}]
set yC2h [tracks C2 $yC2 {N1 N2 P3 SUM RUN CALT CAL VDD}]
tracks C2h $yC2h {N1 N2 TAIL P3 G RUN CAL CALT}
# sources to VSS, rings to VSS below; the rest up
foreach {n wn gn en} {MNa1 N1 N1 VSS MNa2 N2 N2 VSS MNa3 P3 N2 VSS MI1n RUN CAL VSS MI2n CALT RUN VSS} {
    con $n w $t(C2,$wn); con $n gt $t(C2,$gn); con $n e $t(C1h,VSS); con $n rb $t(C1h,VSS)
}
con MNa4 w $t(C1h,G); con MNa4 gt $t(C2,N1); con MNa4 e $t(C1h,VSS); con MNa4 rb $t(C1h,VSS)
con MSr w $t(C2,SUM); con MSr gt $t(C2,RUN); con MSr e $t(C1h,D4); con MSr rb $t(C1h,VSS)
con MSc w $t(C2,VDD); con MSc gt $t(C2,CALT); con MSc e $t(C1h,D4); con MSc rb $t(C1h,VSS)

# ---- row PS: small PMOS -----------------------------------------------------------------------
set y2 [expr {$t(C2h,CALT)+2.0}]
set x 0.0
foreach {n ty w l} [list MPt $PF 0.6 16 MA1a $PL 2 2 MA2a $PL 2 2 MA2b $PL 2 2 MA1b $PL 2 2 \
        MPa3 $PF 1 2 MPa4 $PF 1 2 MI1p $PF 1 0.15 MI2p $PF 1 0.15] {
    set x [expr {[dev $n $ty $w $l $x $y2]+$GAP}]
}
set ps_names {MPt MA1a MA2a MA2b MA1b MPa3 MPa4 MI1p MI2p}
set ytop_ps 0
foreach n $ps_names { set ytop_ps [expr {max($ytop_ps,[g $n y2])}] }
set xmax_ps [g MI2p x2]
r nwell [expr {[g MPt x1]}] [expr {$y2}] $xmax_ps $ytop_ps
set yC3 [expr {$ytop_ps+1.6}]
set yC3h [tracks C3 $yC3 {VDD IB_A ING VREF}]
tracks C3h $yC3h {IB_A VDD D4 IN}
con MPt w $t(C2h,TAIL); con MPt gt $t(C3,IB_A); con MPt e $t(C3,VDD); con MPt rt $t(C3,VDD)
foreach {n dn gn} {MA1a N1 ING MA2a N2 VREF MA2b N2 VREF MA1b N1 ING} {
    con $n w $t(C2h,$dn); con $n gt $t(C3,$gn); con $n e $t(C2h,TAIL); con $n rt $t(C3,VDD)
}
foreach {n dn gn} {MPa3 P3 P3 MPa4 G P3 MI1p RUN CAL MI2p CALT RUN} {
    con $n w $t(C2h,$dn); con $n gb $t(C2h,$gn); con $n e $t(C3,VDD); con $n rt $t(C3,VDD)
}

# ---- rows PB and PA: the PMOS unit array, W = 8, L = 16 -----------------------------------
set yB [expr {$t(C3h,IN)+1.6}]
set x 0.0
foreach n {MPdB MPk1 MPk2 MPb3 MPk0 MPb4 MPk3 MPk4 MPb5} {
    set x [expr {[dev $n $PF 8 16 $x $yB]+$GAP}]
}
set yJ [expr {[g MPk0 y2]+1.0}]   ;# jog track: each stack's middle node K
set yA [expr {$yJ+1.0}]
set x 0.0
foreach n {MPdA1 MPk1t MPk2t MPb1 MPk0t MPb2 MPk3t MPk4t MPdA2} {
    set x [expr {[dev $n $PF 8 16 $x $yA]+$GAP}]
}
set ytop_pa [g MPk0t y2]
set xmax_p [expr {max([g MPb5 x2],[g MPdA2 x2])}]
r nwell [g MPdB x1] $yB $xmax_p $ytop_pa
set yC4 [expr {$ytop_pa+1.6}]
tracks C4 $yC4 {VDD IB_A}
# row PB: drain-side keep-alive units (west: IN or D4, east: K), diode units, dummy
foreach n {MPk1 MPk2 MPk0 MPk3 MPk4} {
    set dn [expr {$n eq "MPk0" ? "IN" : "D4"}]
    set xw [con $n w $t(C3h,$dn)]; set xe [con $n e $yJ]; con $n gb $t(C3h,IB_A); con $n rb $t(C3h,VDD)
    set J($n) $xe
}
foreach n {MPb3 MPb4 MPb5} {
    con $n w $t(C3h,IB_A); con $n gb $t(C3h,IB_A); con $n e $t(C3h,VDD); con $n rb $t(C3h,VDD)
}
con MPdB w $t(C3h,VDD); con MPdB gb $t(C3h,VDD); con MPdB e $t(C3h,VDD); con MPdB rb $t(C3h,VDD)
# row PA: VDD-side keep-alive units (west: K, east: VDD), diode units, dummies
foreach n {MPk1t MPk2t MPk0t MPk3t MPk4t} {
    set xw [con $n w $yJ]; con $n e $t(C4,VDD); con $n gt $t(C4,IB_A); con $n rt $t(C4,VDD)
    set nb [string range $n 0 end-1]
    trk $yJ $xw $J($nb)
    # the stack's middle node keeps its schematic name (K0..K4), so benches probe it there
    set xm [expr {($xw+$J($nb))/2.0}]
    box values ${xm}um ${yJ}um ${xm}um ${yJ}um
    label K[string index $nb end] c metal3
}
foreach n {MPb1 MPb2} {
    con $n w $t(C4,IB_A); con $n gt $t(C4,IB_A); con $n e $t(C4,VDD); con $n rt $t(C4,VDD)
}
foreach n {MPdA1 MPdA2} {
    con $n w $t(C4,VDD); con $n gt $t(C4,VDD); con $n e $t(C4,VDD); con $n rt $t(C4,VDD)
}

# ---- tracks and risers ------------------------------------------------------------------------
# every track runs from the left edge to its net's riser; a net on one track needs none
set xr0 [expr {max($xmax_p,max($xmax_nm,$xmax_ps))+2.0}]
set xl -1.5
set i 0
foreach tr $TR {
    lassign $tr net y
    lappend YS($net) $y
    if {![info exists R($net)]} { set R($net) [expr {$xr0+$i*1.0}]; incr i }
}
foreach tr $TR {
    lassign $tr net y
    set x1 $xl
    if {$net in {IN G} && $y < $yC1h} { set x1 -10.5 }
    trk $y $x1 [expr {$R($net)+0.2}]
}
foreach net [array names YS] {
    if {[llength $YS($net)] < 2} continue
    set x $R($net)
    r m2 [expr {$x-0.15}] [tcl::mathfunc::min {*}$YS($net)] [expr {$x+0.15}] [tcl::mathfunc::max {*}$YS($net)]
    foreach y $YS($net) { v2 $x $y }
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
set xg [expr {$c1x1+1.0}]
r m4 [expr {$c1x1+0.5}] [expr {$c1y1+1.0}] [expr {$c1x1+1.5}] [expr {$c2y2-1.0}]
r m4 [expr {$c1x1-3.0}] [expr {$c2y2-2.0}] [expr {$c1x1+1.5}] [expr {$c2y2-1.0}]
r m4 [expr {$c1x1-3.0}] [expr {$c2y2-2.0}] [expr {$c1x1-2.0}] [expr {$c2y2+3.0}]
r m4 [expr {$c1x1-3.0}] [expr {$c2y2+2.0}] -7.5 [expr {$c2y2+3.0}]
r m4 -8.5 [expr {$t(C1,G)-0.25}] -7.5 [expr {$c2y2+3.0}]
v3 -8.0 $t(C1,G)

# ---- ports, in the schematic's order: VDD VSS IN VREF SUM CAL IB_A ING -------------------------
set i 1
foreach {net y} [list VDD $t(C4,VDD) VSS $yC0 IN $t(C1,IN) VREF $t(C3,VREF) SUM $t(C2,SUM) \
        CAL $t(C2,CAL) IB_A $t(C4,IB_A) ING $t(C3,ING)] {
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
