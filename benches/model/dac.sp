model_dac: the trim DAC's output currents for the channel model, every code, CAL = 0 and 1
* filam_trimdac biased by filam_bias from the chip's 1 uA reference (IB_DAC, as the top netlist
* connects it), FA and FB held by bench sources at the voltages that the transimpedance stage holds
* them at (vfa_v, vfb_v: set by the model bench from model_tia, code 32 on R1), code bits and CAL
* through 1 kOhm. The DAC alone, since a code's operating point of the whole channel takes a second
* against a few milliseconds here. Prints, in nA (currents the DAC drives into FA and into FB):
*   ifa_na, ifb_na        at code 32, CAL = 0
*   dac0_na_<code>, dac1_na_<code>   I(FA) - I(FB) at each code 0..63, CAL = 0 and 1
.include benches/lib/static_sources.inc
.param vfa_v=0.3 vfb_v=0.3
Xb VDD 0 IBIAS IB_A IB_OP1 IB_OP2 IB_DAC IB_CMP 0 filam_bias
* the other blocks' bias branches end on the supply rails
Va IB_A VDD 0
Vop1 IB_OP1 VDD 0
Vcmp IB_CMP VDD 0
Vop2 IB_OP2 0 0
VFA fa 0 {vfa_v}
VFB fb 0 {vfb_v}
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
VT5 t5s 0 0
VCAL cals 0 0
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k
RCAL cals cal 1k
Xdut VDD 0 fa fb t0 t1 t2 t3 t4 t5 cal IB_DAC filam_trimdac

.control
set num_threads=1
op
let vdop = v(VDD)
set vdv = "$&vdop"
* loop counters live in the const plot, which every later operating point can reach
setplot const
foreach cal 0 1
  let vc = $cal*$vdv
  alter vcal dc = $&vc
  let code = 0
  while code < 64
    let rem = code
    let bit = 0
    while bit < 6
      let b = rem - 2*floor(rem/2)
      let rem = floor(rem/2)
      let vb = b*$vdv
      alter vt$&bit dc = $&vb
      let bit = bit + 1
    end
    op
    let dna = (i(vfa) - i(vfb))*1e9
    set cs = "$&code"
    if $cal = 0
      echo "dac0_na_$cs = $&dna"
    else
      echo "dac1_na_$cs = $&dna"
    end
    if code = 32
      if $cal = 0
        let ifa_na = i(vfa)*1e9
        let ifb_na = i(vfb)*1e9
        echo "ifa_na = $&ifa_na"
        echo "ifb_na = $&ifb_na"
      end
    end
    let code = code + 1
  end
end
.endc
.end
