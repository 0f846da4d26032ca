* loop_input: input (active mirror) loop gain at 10 nA and 10 uA
* Double injection at the wire from IN to the OTA's input gate (doc/datasheet/aicm.md, Benches).
* pm_10n_deg, pm_10u_deg: phase margin at IPH = 10 nA (R1) and 10 uA (R3)
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.include benches/lib/gtrim_lines.inc
* the core (the cell filam_aicm_core) with its input wire open; the stage wrapper
.include spice/filam_tia.spice
.param iph=10n cpd=2p
Xb VDD 0 IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP 0 filam_bias
Xpd IN VDD filam_pd iph={iph} cpd={cpd}
Xa VDD 0 IN VREF SUM 0 IB_A ING filam_aicm_core
* series voltage and shunt current injection; T = (Tv Ti - 1)/(Tv + Ti + 2)
Vz ING IN dc 0 ac 1
Iz 0 IN dc 0 ac 0
Xt VDD 0 SUM VREF OUT FA FB R1 0 R3 IB_OP1 IB_OP2 TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_tia
Vr1 R1 0 0
Vr3 R3 0 0
Xdac VDD 0 FA FB 0 0 0 0 0 VDD 0 IB_DAC filam_trimdac
Xsh VDD 0 TAP HOLD VDD filam_sh
XCadc HOLD 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
Xcmp VDD 0 TAP VREF COMP 0 0 IB_CMP filam_comp
.csparam vddp = {vdd}
* KLU: the same margins as the default solver, in less CPU time
.option klu
.control
set num_threads=1
let t = vddp
set vsup = "$&t"
* each point by alter on the range and photocurrent sources, not alterparam: its reset reloads
* the circuit
foreach pt 10n 10u
  if $pt = 10n
    alter @i.xpd.iph[dc] = 10n
    alter vr1 dc = $vsup
    alter vr3 dc = 0
  else
    alter @i.xpd.iph[dc] = 10u
    alter vr1 dc = 0
    alter vr3 dc = $vsup
  end
  alter @vz[acmag] = 1
  alter @iz[acmag] = 0
  ac dec 20 1 20Meg
  let tv = -v(in)/v(ing)
  set pv = $curplot
  alter @vz[acmag] = 0
  alter @iz[acmag] = 1
  ac dec 20 1 20Meg
  let ti = (1 + i(vz))/(-i(vz))
  let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let fc = -1
  let ph = -1000
  meas ac fc when tdb=0 fall=1
  meas ac ph find tph at=fc
  let pm = 180 + ph
  if fc < 0
    let pm = -1
  end
  echo "IPH $pt: crossover $&fc Hz"
  if $pt = 10n
    echo "pm_10n_deg = $&pm"
  else
    echo "pm_10u_deg = $&pm"
  end
end
.endc
.end
