* loop_tia: transimpedance loop gain on each range at both ends of the range
* Double injection at the wire from SNSN to SNS, real loads (doc/datasheet/tia.md, Benches).
* pm_r1_deg, pm_r2_deg, pm_r3_deg: each range's phase margin, the worse of its two ends
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.include benches/lib/gtrim_lines.inc
* the core (the cell filam_tia_core) with its SNS wire open; the input mirror's wrapper
.include spice/filam_aicm.spice
.param iph=10n
Xb VDD 0 IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP 0 filam_bias
Xpd IN VDD filam_pd iph={iph}
Xa VDD 0 IN VREF SUM 0 IB_A filam_aicm
Xt VDD 0 SUM VREF OUT FA FB R1 R2 R3 IB_OP1 IB_OP2 SNSN SNS TAP
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_tia_core
* series voltage and shunt current injection; T = (Tv Ti - 1)/(Tv + Ti + 2)
Vz SNS SNSN dc 0 ac 1
Iz 0 SNSN dc 0 ac 0
Vr1 R1 0 0
Vr2 R2 0 0
Vr3 R3 0 0
* trim DAC at code 100000, CAL = 0
Xdac VDD 0 FA FB 0 0 0 0 0 VDD 0 IB_DAC filam_trimdac
* S/H tracking on TAP, ADC capacitor on HOLD
Xsh VDD 0 TAP HOLD VDD filam_sh
XCadc HOLD 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* comparator input on TAP (powered down, as in normal running)
Xcmp VDD 0 TAP VREF COMP 0 0 IB_CMP filam_comp
.csparam vddp = {vdd}
* KLU: the same margins as the default solver, in less CPU time
.option klu
.control
set num_threads=1
let pmw = 1000
let pm1 = 1000
let pm2 = 1000
let pm3 = 1000
* each range and end by alter on the range and photocurrent sources, not alterparam: its reset
* reloads the circuit (3.6 s at each point, tt)
let t = vddp
set vsup = "$&t"
foreach rg 1 2 3
  foreach end 0 1
    alter vr1 dc = 0
    alter vr2 dc = 0
    alter vr3 dc = 0
    alter vr$rg dc = $vsup
    if $rg = 1
      if $end = 0
        alter @i.xpd.iph[dc] = 10n
      else
        alter @i.xpd.iph[dc] = 110n
      end
    end
    if $rg = 2
      if $end = 0
        alter @i.xpd.iph[dc] = 100n
      else
        alter @i.xpd.iph[dc] = 1.1u
      end
    end
    if $rg = 3
      if $end = 0
        alter @i.xpd.iph[dc] = 1u
      else
        alter @i.xpd.iph[dc] = 11u
      end
    end
    alter @vz[acmag] = 1
    alter @iz[acmag] = 0
    ac dec 20 100 200Meg
    let tv = -v(snsn)/v(sns)
    set pv = $curplot
    alter @vz[acmag] = 0
    alter @iz[acmag] = 1
    ac dec 20 100 200Meg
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
    echo "range R$rg end $end: crossover $&fc Hz, phase margin $&pm deg"
    if $rg = 1
      if pm < pm1
        let pm1 = pm
      end
    end
    if $rg = 2
      if pm < pm2
        let pm2 = pm
      end
    end
    if $rg = 3
      if pm < pm3
        let pm3 = pm
      end
    end
  end
end
echo "pm_r1_deg = $&pm1"
echo "pm_r2_deg = $&pm2"
echo "pm_r3_deg = $&pm3"
.endc
.end
