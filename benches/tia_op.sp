* tia_op: operating point of the input mirror and the transimpedance stage, every device's headroom
* The channel with static logic at 10 nA on R1 and 11 uA on R3 (doc/datasheet/tia.md, Benches).
* min_headroom_mv: the smallest |V_DS| - |V_DSsat| of every device meant to be saturated
* gm1_us: g_m1, the op-amp pair's transconductance (four fingers of M1, read on its replica) at 10 nA
.include spice/filam_channel.spice
.include benches/lib/static_sources.inc
.include benches/lib/photodiode.inc
.include benches/lib/gtrim_lines.inc
.param iph=10n r1v=1 r3v=0
Xpd IN VDD filam_pd iph={iph}
Vr1 R1 0 {r1v*vdd}
Vr3 R3 0 {r3v*vdd}
* CAL = 0, trim at mid-code, comparator off, S/H tracking
Xch VDD 0 IN VREF IBIAS HOLD 0 R1 0 R3 0 0 0 0 0 VDD 0 0 VDD COMP 0
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 filam_channel
XCadc HOLD 0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* each device is read through a replica, one finger of it held at its four terminal voltages by
* sensing sources: extraction renumbers the cores' devices, not their nets
Ec_vdd c_vdd 0 VDD 0 1
Ec_ib1 c_ib1 0 xch.IB_OP1 0 1
Ec_ib2 c_ib2 0 xch.IB_OP2 0 1
Ec_vref c_vref 0 VREF 0 1
Ec_sns c_sns 0 xch.xtia.SNS 0 1
Ec_out c_out 0 xch.OUT 0 1
Ec_fa c_fa 0 xch.FA 0 1
Ec_fb c_fb 0 xch.FB 0 1
Ec_tl c_tl 0 xch.xtia.xcore.TL 0 1
Ec_x c_x 0 xch.xtia.xcore.X 0 1
Ec_yd c_yd 0 xch.xtia.xcore.YD 0 1
Ec_ys c_ys 0 xch.xtia.xcore.YS 0 1
Ec_xs c_xs 0 xch.xtia.xcore.XS 0 1
Ec_vcn c_vcn 0 xch.xtia.xcore.VCN 0 1
Ec_vcp c_vcp 0 xch.xtia.xcore.VCP 0 1
* the input mirror's devices the same way (spice/filam_aicm_core.spice, one finger each);
* of each series stack (keep-alive, OTA tail) the drain-side device, the one that can leave
* saturation
Ec_iba c_iba 0 xch.IB_A 0 1
Ec_in c_in 0 IN 0 1
Ec_atl c_atl 0 xch.xaicm.xcore.TAIL 0 1
Ec_t3 c_t3 0 xch.xaicm.xcore.T3 0 1
Ec_n1 c_n1 0 xch.xaicm.xcore.N1 0 1
Ec_n2 c_n2 0 xch.xaicm.xcore.N2 0 1
Ec_p3 c_p3 0 xch.xaicm.xcore.P3 0 1
Ec_g c_g 0 xch.xaicm.xcore.G 0 1
Ec_d4 c_d4 0 xch.xaicm.xcore.D4 0 1
Ec_k0 c_k0 0 xch.xaicm.xcore.K0 0 1
Ec_k1 c_k1 0 xch.xaicm.xcore.K1 0 1
Xr_xmpt4 c_atl c_iba c_t3 c_vdd sky130_fd_pr__pfet_01v8 w=8 l=16
Xr_xma1 c_n1 c_in c_atl c_vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
Xr_xma2 c_n2 c_vref c_atl c_vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2
Xr_xmna3 c_p3 c_n2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
Xr_xmna4 c_g c_n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
Xr_xmpa4 c_g c_p3 c_vdd c_vdd sky130_fd_pr__pfet_01v8 w=1 l=2
Xr_xmnin c_in c_g 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8
Xr_xmno1 c_d4 c_g 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8
Xr_xmpk0 c_in c_iba c_k0 c_vdd sky130_fd_pr__pfet_01v8 w=8 l=16
Xr_xmpk1 c_d4 c_iba c_k1 c_vdd sky130_fd_pr__pfet_01v8 w=8 l=16
Xr_xmt c_tl c_ib1 c_vdd c_vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xr_xm1 c_fb c_sns c_tl c_vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
Xr_xm2 c_fa c_vref c_tl c_vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
Xr_xmfa c_fa c_ib2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4
Xr_xmfb c_fb c_ib2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4
Xr_xmca c_x c_vcn c_fa 0 sky130_fd_pr__nfet_01v8 w=4 l=1
Xr_xmcb c_yd c_vcn c_fb 0 sky130_fd_pr__nfet_01v8 w=4 l=1
Xr_xmmx c_xs c_yd c_vdd c_vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Xr_xmmd c_ys c_yd c_vdd c_vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Xr_xmkx c_x c_vcp c_xs c_vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xr_xmkd c_yd c_vcp c_ys c_vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Xr_xmpo c_out c_x c_vdd c_vdd sky130_fd_pr__pfet_01v8 w=5 l=1
Xr_xmno c_out c_ib2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=4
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
  echo "IPH $pt: IN $&v(IN) SUM $&v(xch.SUM) OUT $&v(xch.OUT) FA $&v(xch.FA) FB $&v(xch.FB) X $&v(xch.xtia.xcore.X) G $&v(xch.xaicm.xcore.G) TAP $&v(xch.TAP)"
    let hr = 1000*(abs(@m.xr_xmpt4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_xmpt4.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmpt4 (OTA tail, drain side): V_DS $&@m.xr_xmpt4.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xr_xmpt4.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xma1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xaicm.xcore.xma1 (OTA pair, IN side): V_DS $&@m.xr_xma1.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xr_xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xma2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_xma2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS $&@m.xr_xma2.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xr_xma2.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmna3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_xmna3.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmna3 (OTA mirror): V_DS $&@m.xr_xmna3.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xr_xmna3.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmna4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_xmna4.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmna4 (OTA output sink): V_DS $&@m.xr_xmna4.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xr_xmna4.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmpa4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_xmpa4.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmpa4 (OTA output source): V_DS $&@m.xr_xmpa4.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xr_xmpa4.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmnin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_xmnin.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmnin (mirror input): V_DS $&@m.xr_xmnin.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xr_xmnin.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmno1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_xmno1.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmno1 (mirror output): V_DS $&@m.xr_xmno1.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xr_xmno1.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmpk0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_xmpk0.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS $&@m.xr_xmpk0.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xr_xmpk0.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmpk1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_xmpk1.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS $&@m.xr_xmpk1.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xr_xmpk1.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_xmt.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xtia.xcore.xmt (op-amp tail): V_DS $&@m.xr_xmt.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xr_xmt.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    if $pt = 10n
      let t = 4e6*@m.xr_xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
      set gm1 = "$&t"
    end
    let hr = 1000*(abs(@m.xr_xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xtia.xcore.xm1 (pair, SNS side): V_DS $&@m.xr_xm1.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xr_xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xtia.xcore.xm2 (pair, VREF side): V_DS $&@m.xr_xm2.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xr_xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmfa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_xmfa.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmfa (folding sink FA): V_DS $&@m.xr_xmfa.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xr_xmfa.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmfb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_xmfb.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmfb (folding sink FB): V_DS $&@m.xr_xmfb.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xr_xmfb.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_xmca.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmca (NMOS cascode, X side): V_DS $&@m.xr_xmca.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xr_xmca.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_xmcb.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS $&@m.xr_xmcb.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xr_xmcb.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmmx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_xmmx.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xtia.xcore.xmmx (PMOS mirror, X side): V_DS $&@m.xr_xmmx.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xr_xmmx.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmmd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_xmmd.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS $&@m.xr_xmmd.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xr_xmmd.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmkx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_xmkx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xtia.xcore.xmkx (PMOS cascode, X side): V_DS $&@m.xr_xmkx.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xr_xmkx.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmkd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xr_xmkd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS $&@m.xr_xmkd.msky130_fd_pr__pfet_01v8_lvt[vds] V, V_DSsat $&@m.xr_xmkd.msky130_fd_pr__pfet_01v8_lvt[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmpo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr_xmpo.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "  xtia.xcore.xmpo (output device): V_DS $&@m.xr_xmpo.msky130_fd_pr__pfet_01v8[vds] V, V_DSsat $&@m.xr_xmpo.msky130_fd_pr__pfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
    let hr = 1000*(abs(@m.xr_xmno.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr_xmno.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "  xtia.xcore.xmno (output sink): V_DS $&@m.xr_xmno.msky130_fd_pr__nfet_01v8[vds] V, V_DSsat $&@m.xr_xmno.msky130_fd_pr__nfet_01v8[vdsat] V, headroom $&hr mV"
    if hr < hmin
      let hmin = hr
    end
end
echo "min_headroom_mv = $&hmin"
echo "gm1_us = $gm1"
.endc
.end
