* Static bench sources for .op, .ac and .noise benches: supply, the chip's reference through
* its 10 kOhm, the 1 uA bias reference.
Vdd VDD 0 {vdd}
Vref VREF0 0 0.5
Rref VREF0 VREF 10k
Ibias VDD IBIAS 1u
