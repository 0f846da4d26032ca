# Operating point of the input mirror and the transimpedance stage (design review R1)

Figures from the **schematic** (no layout is drawn yet), bench `benches/tia_op.sp`: the channel with
static logic (CAL = 0, trim at mid-code, S/H tracking, comparator off), static supply, at 10 nA on
R1 and at 11 uA on R3 (the output device at its largest current, OUT at the top of its swing).

- Commands: `signoff sim signoff/filam.toml tia_op --corner ss_cold --out build/signoff/rec_op_ss_cold`
  and the same with `--corner ff_hot`
- Corners: ss_cold (ss, 0 C, 1.62 V, resistors and capacitors high), ff_hot (ff, 70 C, 1.98 V, low)
- Date: 2026-12-22 21:40 UTC

## ss_cold


At IPH 10n: node voltages (V) IN 0.497061 SUM 0.499587 OUT 0.566538 FA 0.20897 FB 0.208762 X 0.514884 G 0.450396

| device | V_DS (V) | V_DSsat (V) | headroom (mV) |
|---|---|---|---|
| xaicm.xcore.xmpt (OTA tail) | 0.594 | 0.077 | 518 |
| xaicm.xcore.xma1 (OTA pair, IN side) | 0.558 | 0.036 | 522 |
| xaicm.xcore.xma2 (OTA pair, VREF side) | 0.561 | 0.036 | 525 |
| xaicm.xcore.xmna3 (OTA mirror) | 0.760 | 0.039 | 721 |
| xaicm.xcore.xmna4 (OTA output sink) | 0.450 | 0.039 | 412 |
| xaicm.xcore.xmpa4 (OTA output source) | 1.170 | 0.041 | 1129 |
| xaicm.xcore.xmnin (mirror input) | 0.497 | 0.037 | 460 |
| xaicm.xcore.xmno1 (mirror output) | 0.500 | 0.037 | 463 |
| xaicm.xcore.xmpk0 (keep-alive into IN) | 1.123 | 0.054 | 1069 |
| xaicm.xcore.xmpk1 (keep-alive into D4) | 1.120 | 0.054 | 1067 |
| xtia.xcore.xmt (op-amp tail) | 0.433 | 0.142 | 291 |
| xtia.xcore.xm1 (pair, SNS side) | 0.978 | 0.060 | 918 |
| xtia.xcore.xm2 (pair, VREF side) | 0.978 | 0.060 | 918 |
| xtia.xcore.xmfa (folding sink FA) | 0.209 | 0.123 | 86 |
| xtia.xcore.xmfb (folding sink FB) | 0.209 | 0.123 | 86 |
| xtia.xcore.xmca (NMOS cascode, X side) | 0.306 | 0.065 | 241 |
| xtia.xcore.xmcb (NMOS cascode, diode side) | 0.281 | 0.065 | 216 |
| xtia.xcore.xmmx (PMOS mirror, X side) | 0.548 | 0.107 | 441 |
| xtia.xcore.xmmd (PMOS mirror, diode side) | 0.548 | 0.107 | 441 |
| xtia.xcore.xmkx (PMOS cascode, X side) | 0.557 | 0.104 | 453 |
| xtia.xcore.xmkd (PMOS cascode, diode side) | 0.582 | 0.103 | 479 |
| xtia.xcore.xmpo (output device) | 1.053 | 0.080 | 974 |
| xtia.xcore.xmno (output sink) | 0.566 | 0.124 | 442 |

At IPH 11u: node voltages (V) IN 0.500116 SUM 0.490765 OUT 1.23358 FA 0.20744 FB 0.20878 X 0.370261 G 0.770797

| device | V_DS (V) | V_DSsat (V) | headroom (mV) |
|---|---|---|---|
| xaicm.xcore.xmpt (OTA tail) | 0.593 | 0.077 | 516 |
| xaicm.xcore.xma1 (OTA pair, IN side) | 0.561 | 0.036 | 525 |
| xaicm.xcore.xma2 (OTA pair, VREF side) | 0.561 | 0.036 | 525 |
| xaicm.xcore.xmna3 (OTA mirror) | 0.758 | 0.039 | 719 |
| xaicm.xcore.xmna4 (OTA output sink) | 0.771 | 0.039 | 732 |
| xaicm.xcore.xmpa4 (OTA output source) | 0.849 | 0.041 | 808 |
| xaicm.xcore.xmnin (mirror input) | 0.500 | 0.176 | 324 |
| xaicm.xcore.xmno1 (mirror output) | 0.482 | 0.176 | 306 |
| xaicm.xcore.xmpk0 (keep-alive into IN) | 1.120 | 0.054 | 1066 |
| xaicm.xcore.xmpk1 (keep-alive into D4) | 1.138 | 0.054 | 1084 |
| xtia.xcore.xmt (op-amp tail) | 0.433 | 0.142 | 291 |
| xtia.xcore.xm1 (pair, SNS side) | 0.978 | 0.060 | 918 |
| xtia.xcore.xm2 (pair, VREF side) | 0.979 | 0.060 | 919 |
| xtia.xcore.xmfa (folding sink FA) | 0.207 | 0.123 | 85 |
| xtia.xcore.xmfb (folding sink FB) | 0.209 | 0.123 | 86 |
| xtia.xcore.xmca (NMOS cascode, X side) | 0.163 | 0.066 | 97 |
| xtia.xcore.xmcb (NMOS cascode, diode side) | 0.281 | 0.065 | 216 |
| xtia.xcore.xmmx (PMOS mirror, X side) | 0.550 | 0.107 | 443 |
| xtia.xcore.xmmd (PMOS mirror, diode side) | 0.548 | 0.107 | 441 |
| xtia.xcore.xmkx (PMOS cascode, X side) | 0.700 | 0.102 | 598 |
| xtia.xcore.xmkd (PMOS cascode, diode side) | 0.582 | 0.103 | 479 |
| xtia.xcore.xmpo (output device) | 0.386 | 0.174 | 212 |
| xtia.xcore.xmno (output sink) | 1.234 | 0.124 | 1109 |

Smallest headroom at ss_cold: **85 mV** (row tia_headroom asks at least 50).

## ff_hot


At IPH 10n: node voltages (V) IN 0.492051 SUM 0.499599 OUT 0.552433 FA 0.221577 FB 0.221455 X 1.02348 G 0.343925

| device | V_DS (V) | V_DSsat (V) | headroom (mV) |
|---|---|---|---|
| xaicm.xcore.xmpt (OTA tail) | 1.155 | 0.095 | 1060 |
| xaicm.xcore.xma1 (OTA pair, IN side) | 0.467 | 0.049 | 419 |
| xaicm.xcore.xma2 (OTA pair, VREF side) | 0.475 | 0.048 | 427 |
| xaicm.xcore.xmna3 (OTA mirror) | 1.273 | 0.048 | 1225 |
| xaicm.xcore.xmna4 (OTA output sink) | 0.344 | 0.048 | 296 |
| xaicm.xcore.xmpa4 (OTA output source) | 1.636 | 0.051 | 1585 |
| xaicm.xcore.xmnin (mirror input) | 0.492 | 0.046 | 446 |
| xaicm.xcore.xmno1 (mirror output) | 0.500 | 0.046 | 454 |
| xaicm.xcore.xmpk0 (keep-alive into IN) | 1.488 | 0.068 | 1420 |
| xaicm.xcore.xmpk1 (keep-alive into D4) | 1.480 | 0.068 | 1412 |
| xtia.xcore.xmt (op-amp tail) | 0.986 | 0.162 | 824 |
| xtia.xcore.xm1 (pair, SNS side) | 0.772 | 0.080 | 692 |
| xtia.xcore.xm2 (pair, VREF side) | 0.772 | 0.080 | 692 |
| xtia.xcore.xmfa (folding sink FA) | 0.222 | 0.148 | 74 |
| xtia.xcore.xmfb (folding sink FB) | 0.221 | 0.148 | 74 |
| xtia.xcore.xmca (NMOS cascode, X side) | 0.802 | 0.073 | 728 |
| xtia.xcore.xmcb (NMOS cascode, diode side) | 0.779 | 0.074 | 706 |
| xtia.xcore.xmmx (PMOS mirror, X side) | 0.718 | 0.113 | 605 |
| xtia.xcore.xmmd (PMOS mirror, diode side) | 0.719 | 0.113 | 606 |
| xtia.xcore.xmkx (PMOS cascode, X side) | 0.238 | 0.131 | 107 |
| xtia.xcore.xmkd (PMOS cascode, diode side) | 0.260 | 0.130 | 130 |
| xtia.xcore.xmpo (output device) | 1.427 | 0.090 | 1337 |
| xtia.xcore.xmno (output sink) | 0.552 | 0.149 | 403 |

At IPH 11u: node voltages (V) IN 0.495506 SUM 0.495004 OUT 1.07894 FA 0.220651 FB 0.221473 X 0.85365 G 0.719303

| device | V_DS (V) | V_DSsat (V) | headroom (mV) |
|---|---|---|---|
| xaicm.xcore.xmpt (OTA tail) | 1.153 | 0.095 | 1058 |
| xaicm.xcore.xma1 (OTA pair, IN side) | 0.470 | 0.049 | 422 |
| xaicm.xcore.xma2 (OTA pair, VREF side) | 0.475 | 0.048 | 426 |
| xaicm.xcore.xmna3 (OTA mirror) | 1.271 | 0.048 | 1223 |
| xaicm.xcore.xmna4 (OTA output sink) | 0.719 | 0.048 | 671 |
| xaicm.xcore.xmpa4 (OTA output source) | 1.261 | 0.051 | 1209 |
| xaicm.xcore.xmnin (mirror input) | 0.495 | 0.216 | 280 |
| xaicm.xcore.xmno1 (mirror output) | 0.490 | 0.216 | 275 |
| xaicm.xcore.xmpk0 (keep-alive into IN) | 1.484 | 0.068 | 1416 |
| xaicm.xcore.xmpk1 (keep-alive into D4) | 1.490 | 0.068 | 1422 |
| xtia.xcore.xmt (op-amp tail) | 0.986 | 0.162 | 824 |
| xtia.xcore.xm1 (pair, SNS side) | 0.772 | 0.080 | 692 |
| xtia.xcore.xm2 (pair, VREF side) | 0.773 | 0.080 | 693 |
| xtia.xcore.xmfa (folding sink FA) | 0.221 | 0.148 | 73 |
| xtia.xcore.xmfb (folding sink FB) | 0.221 | 0.148 | 74 |
| xtia.xcore.xmca (NMOS cascode, X side) | 0.633 | 0.074 | 559 |
| xtia.xcore.xmcb (NMOS cascode, diode side) | 0.779 | 0.074 | 706 |
| xtia.xcore.xmmx (PMOS mirror, X side) | 0.723 | 0.113 | 610 |
| xtia.xcore.xmmd (PMOS mirror, diode side) | 0.719 | 0.113 | 606 |
| xtia.xcore.xmkx (PMOS cascode, X side) | 0.403 | 0.127 | 276 |
| xtia.xcore.xmkd (PMOS cascode, diode side) | 0.260 | 0.130 | 129 |
| xtia.xcore.xmpo (output device) | 0.901 | 0.194 | 707 |
| xtia.xcore.xmno (output sink) | 1.079 | 0.149 | 930 |

Smallest headroom at ff_hot: **73 mV** (row tia_headroom asks at least 50).

Not run here: the crossings outside the three corners (fast and hot at 1.62 V, slow and cold at 1.98 V).
