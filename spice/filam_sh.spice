* filam_sh: bootstrapped sample-and-hold of OUT onto C_H = 4 pF at HOLD (doc/datasheet/sh.md)
* SAMPLE = 1 tracks, 0 holds
.subckt filam_sh VDD VSS OUT HOLD SAMPLE

* ---- input inverters on this block's VDD: SB = not SAMPLE, S = SAMPLE buffered; pfets at
* L = 0.35 um, since a 0.15 um pfet leaks ~25 nA per um off at ff, 70 C, 1.98 V ----
XMi1n SB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p SB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi2n S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p S SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- sample switch ----
* W*L = 0.15 um2: channel charge ~ W L Cox (VDD - V_T) ~ 1.5 fC, plus overlap; half of the
* 0.3 um2 switch's pedestal (0.37 mV tt, 0.57 mV ff_hot), inside the 0.4 mV budget at every
* corner; R_on ~ 3 kOhm at V_GS = VDD, so tracking still settles in ~0.1 us on 4.3 pF.
XMNsw OUT G HOLD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- booster capacitor: 2 fF/um2, 9.8 um square, ~0.2 pF ----
* C_G (gates of MNsw, MNin, MNpa, MPct plus drains and wire) is ~10 to 15 fF, so G rises
* by ~0.93 VDD and V_GS moves by C_G/CBST x 0.66 V ~ 40 mV across the input range.
* The M3 bottom plate (c1) is on CB, driven by OUT or VSS, so its parasitic costs no boost.
XCbst CT CB sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8

* ---- hold phase: recharge the booster ----
* MNcb: CB to VSS; W = 1 um discharges CB (~0.2 pF plus wire) within ~10 ns
XMNcb CB SB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPct: VDD to CT, gate on G (low in hold, OUT + VDD in track = CT, so off); its n-well
* is on CT, the highest node, so no junction forward-biases while CT = OUT + VDD.
* In track it sits at V_GS = 0 across OUT: L = 1 um, since a 0.15 um pfet leaks ~4 nA at
* ff, 70 C there and would drain the booster by ~1 V per 100 us (1 pA at L = 1 um).
XMPct CT G VDD CT sky130_fd_pr__pfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNg1/MNg2: G to VSS; MNg1 (gate at VDD) keeps MNg2's drain below VDD - V_T while G is
* boosted. W = 1 um each pulls G down within a few ns at the hold edge.
XMNg1 G VDD X VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNg2 X SB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPp: P to VDD in hold (MPg off, since CT = VDD then)
XMPp P S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- track phase: join the booster across the switch's gate and source ----
* MPg: CT to G; n-well on CT; gate at P = OUT in track, so V_GS = -VDD; L = 0.35 um keeps
* its off-state leakage from CT in hold small
XMPg G P CT CT sky130_fd_pr__pfet_01v8 w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNin: OUT to CB, gate on G (V_GS = VDD): carries the booster's bottom plate to the input
XMNin OUT G CB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNpb starts the track (gate S); MNpa (gate G) then holds P at CB exactly, so MPg's
* gate-source stays at VDD even where S alone would leave P at VDD - V_T below OUT
XMNpb P S CB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNpa P G CB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- hold capacitor: 4 x 1 pF, 22.2 um squares (2 fF/um2 plus 0.19 fF/um edge) ----
XCh1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCh2 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCh3 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCh4 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---- estimated wire loads ----
Cw_SB SB VSS 2f
Cw_S S VSS 2f
Cw_G G VSS 3f
Cw_CT CT VSS 3f
Cw_CB CB VSS 3f
Cw_P P VSS 1f
Cw_X X VSS 1f
.ends filam_sh
