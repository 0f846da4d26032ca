* tia_op: operating point of the input mirror and the transimpedance stage, every device's headroom
* The channel with static logic (CAL = 0, trim at mid-code, S/H tracking, comparator off) at
* the two ends of the output swing: 10 nA on R1 (OUT ~0.56 V) and 11 uA on R3 (OUT ~1.16 V,
* the output device at its largest current). Each device meant to be saturated prints
* V_DS, V_DSsat and the headroom |V_DS| - |V_DSsat|; min_headroom_mv is the smallest of all.
.include spice/filam_channel.spice
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.param iph=10n r1v=1 r3v=0
Xpd IN VDD filam_pd iph={iph}
Vr1 R1 0 {r1v*vdd}
Vr3 R3 0 {r3v*vdd}
Xch VDD 0 IN VREF IBIAS HOLD 0 R1 0 R3 0 0 0 0 0 VDD 0 0 VDD COMP filam_channel
XCadc HOLD 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
.control
set num_threads=1
let hmin = 1000
foreach pt 10n 11u
  if $pt = 10n
    alterparam iph = 10n
    alterparam r1v = 1
    alterparam r3v = 0
  else
    alterparam iph = 11u
    alterparam r1v = 0
    alterparam r3v = 1
  end
  reset
  op
  echo "IPH $pt: IN $&v(IN) SUM $&v(xch.SUM) OUT $&v(xch.OUT) FA $&v(xch.FA) FB $&v(xch.FB) X $&v(xch.xtia.xcore.X) G $&v(xch.xaicm.xcore.G)"
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xaicm.xcore.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmpt (OTA tail): V_DS $&@m.xch.xaicm.xcore.xmpt.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xmpt.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xma1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xaicm.xcore.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xaicm.xcore.xma1 (OTA pair, IN side): V_DS $&@m.xch.xaicm.xcore.xma1.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xma2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xaicm.xcore.xma2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS $&@m.xch.xaicm.xcore.xma2.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xma2.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xmna3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xaicm.xcore.xmna3.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmna3 (OTA mirror): V_DS $&@m.xch.xaicm.xcore.xmna3.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xmna3.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xmna4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xaicm.xcore.xmna4.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmna4 (OTA output sink): V_DS $&@m.xch.xaicm.xcore.xmna4.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xmna4.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xmpa4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xaicm.xcore.xmpa4.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmpa4 (OTA output source): V_DS $&@m.xch.xaicm.xcore.xmpa4.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xmpa4.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xmnin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xaicm.xcore.xmnin.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmnin (mirror input): V_DS $&@m.xch.xaicm.xcore.xmnin.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xmnin.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xmno1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xaicm.xcore.xmno1.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmno1 (mirror output): V_DS $&@m.xch.xaicm.xcore.xmno1.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xmno1.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xmpk0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xaicm.xcore.xmpk0.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS $&@m.xch.xaicm.xcore.xmpk0.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xmpk0.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xaicm.xcore.xmpk1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xaicm.xcore.xmpk1.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS $&@m.xch.xaicm.xcore.xmpk1.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xch.xaicm.xcore.xmpk1.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xtia.xcore.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xtia.xcore.xmt (op-amp tail): V_DS $&@m.xch.xtia.xcore.xmt.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmt.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xtia.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xtia.xcore.xm1 (pair, SNS side): V_DS $&@m.xch.xtia.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xch.xtia.xcore.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xtia.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xtia.xcore.xm2 (pair, VREF side): V_DS $&@m.xch.xtia.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xch.xtia.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmfa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xtia.xcore.xmfa.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmfa (folding sink FA): V_DS $&@m.xch.xtia.xcore.xmfa.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmfa.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmfb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xtia.xcore.xmfb.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmfb (folding sink FB): V_DS $&@m.xch.xtia.xcore.xmfb.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmfb.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xtia.xcore.xmca.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmca (NMOS cascode, X side): V_DS $&@m.xch.xtia.xcore.xmca.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmca.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xtia.xcore.xmcb.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS $&@m.xch.xtia.xcore.xmcb.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmcb.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmmx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xtia.xcore.xmmx.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xtia.xcore.xmmx (PMOS mirror, X side): V_DS $&@m.xch.xtia.xcore.xmmx.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmmx.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmmd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xtia.xcore.xmmd.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS $&@m.xch.xtia.xcore.xmmd.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmmd.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmkx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xtia.xcore.xmkx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xtia.xcore.xmkx (PMOS cascode, X side): V_DS $&@m.xch.xtia.xcore.xmkx.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmkx.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmkd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xch.xtia.xcore.xmkd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS $&@m.xch.xtia.xcore.xmkd.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmkd.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmpo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xtia.xcore.xmpo.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xtia.xcore.xmpo (output device): V_DS $&@m.xch.xtia.xcore.xmpo.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmpo.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xch.xtia.xcore.xmno.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xtia.xcore.xmno.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmno (output sink): V_DS $&@m.xch.xtia.xcore.xmno.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xch.xtia.xcore.xmno.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
end
echo "min_headroom_mv = $&hmin"
.endc
.end
