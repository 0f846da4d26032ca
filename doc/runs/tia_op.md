# Operating point of the input mirror and the transimpedance stage (design review R1)

Bench `benches/tia_op.sp`: the channel with static logic (CAL = 0, trim at mid-code, S/H
tracking, comparator off), static supply, at 10 nA on R1 and at 11 uA on R3 (the output device
at its largest current, OUT at the top of its swing). Figures from the channel with the
**extracted** input mirror and transimpedance cores (every device read through the bench's
VCVS replicas, `doc/failures/tia_op_extracted_probes.md`); the other blocks schematic.

- Command: `signoff run signoff/filam.toml` in `.ci/run` on a clean clone (row tia_headroom)
- Corners: tt; ss_cold (ss, 0 C, 1.62 V, resistors and capacitors high); ff_hot (ff, 70 C,
  1.98 V, low)
- Date: 2026-12-23, 02:26 to 02:42 UTC

The lines below are copied from each corner's run.log (node voltages in V).

## tt

```
IPH 10n: IN 0.494516 SUM 0.499651 OUT 0.559962 FA 0.236262 FB 0.236266 X 0.771818 G 0.394564
  xaicm.xcore.xmpt (OTA tail): V_DS 0.87316 V, V_DSsat 0.0813529 V, headroom 791.807 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.508303 V, V_DSsat 0.0409783 V, headroom 467.325 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.513337 V, V_DSsat 0.0408788 V, headroom 472.458 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 1.00647 V, V_DSsat 0.0420714 V, headroom 964.401 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.394563 V, V_DSsat 0.0421831 V, headroom 352.38 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.40543 V, V_DSsat 0.0446233 V, headroom 1360.81 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.494516 V, V_DSsat 0.0393379 V, headroom 455.178 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.499646 V, V_DSsat 0.0393379 V, headroom 460.308 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.27972 V, V_DSsat 0.0452469 V, headroom 1234.47 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.2746 V, V_DSsat 0.045248 V, headroom 1229.35 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.698873 V, V_DSsat 0.161326 V, headroom 537.547 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.864594 V, V_DSsat 0.0694887 V, headroom 795.105 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.864599 V, V_DSsat 0.0693856 V, headroom 795.213 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.236194 V, V_DSsat 0.128244 V, headroom 107.95 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.236199 V, V_DSsat 0.128244 V, headroom 107.955 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.535532 V, V_DSsat 0.0582282 V, headroom 477.304 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.536271 V, V_DSsat 0.0582267 V, headroom 478.044 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.666259 V, V_DSsat 0.0869194 V, headroom 579.34 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.666244 V, V_DSsat 0.0869194 V, headroom 579.325 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.361759 V, V_DSsat 0.0907975 V, headroom 270.961 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.36103 V, V_DSsat 0.0908065 V, headroom 270.224 mV
  xtia.xcore.xmpo (output device): V_DS 1.23996 V, V_DSsat 0.0854529 V, headroom 1154.51 mV
  xtia.xcore.xmno (output sink): V_DS 0.559887 V, V_DSsat 0.132126 V, headroom 427.761 mV
IPH 11u: IN 0.497718 SUM 0.494276 OUT 1.16127 FA 0.235255 FB 0.236282 X 0.61654 G 0.737814
  xaicm.xcore.xmpt (OTA tail): V_DS 0.87177 V, V_DSsat 0.0813529 V, headroom 790.417 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.511099 V, V_DSsat 0.0409437 V, headroom 470.155 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.513193 V, V_DSsat 0.0409023 V, headroom 472.291 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 1.00427 V, V_DSsat 0.042104 V, headroom 962.162 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.737813 V, V_DSsat 0.0421505 V, headroom 695.663 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.06218 V, V_DSsat 0.0447384 V, headroom 1017.45 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.497632 V, V_DSsat 0.191027 V, headroom 306.604 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.488843 V, V_DSsat 0.191027 V, headroom 297.816 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.27652 V, V_DSsat 0.0452476 V, headroom 1231.28 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.2853 V, V_DSsat 0.0452457 V, headroom 1240.05 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.698897 V, V_DSsat 0.161326 V, headroom 537.571 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.864555 V, V_DSsat 0.0694922 V, headroom 795.063 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.865582 V, V_DSsat 0.0693755 V, headroom 796.207 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.235187 V, V_DSsat 0.128244 V, headroom 106.943 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.236214 V, V_DSsat 0.128244 V, headroom 107.97 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.381261 V, V_DSsat 0.0585658 V, headroom 322.696 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.536281 V, V_DSsat 0.0582215 V, headroom 478.06 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.669005 V, V_DSsat 0.0869076 V, headroom 582.097 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.666266 V, V_DSsat 0.0869075 V, headroom 579.358 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.514291 V, V_DSsat 0.089174 V, headroom 425.117 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.360983 V, V_DSsat 0.0907937 V, headroom 270.189 mV
  xtia.xcore.xmpo (output device): V_DS 0.638167 V, V_DSsat 0.183993 V, headroom 454.174 mV
  xtia.xcore.xmno (output sink): V_DS 1.16119 V, V_DSsat 0.132125 V, headroom 1029.07 mV
min_headroom_mv = 106.943
```

Smallest headroom at tt: **106.9 mV** (row tia_headroom asks at least 50).

## ss_cold

```
IPH 10n: IN 0.496899 SUM 0.499618 OUT 0.566882 FA 0.233705 FB 0.233707 X 0.531247 G 0.437567
  xaicm.xcore.xmpt (OTA tail): V_DS 0.604691 V, V_DSsat 0.0743134 V, headroom 530.378 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.550824 V, V_DSsat 0.0361365 V, headroom 514.688 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.553562 V, V_DSsat 0.036088 V, headroom 517.474 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 0.764762 V, V_DSsat 0.0385483 V, headroom 726.214 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.437566 V, V_DSsat 0.0386055 V, headroom 398.961 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.18243 V, V_DSsat 0.040519 V, headroom 1141.91 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.496899 V, V_DSsat 0.0357389 V, headroom 461.16 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.49961 V, V_DSsat 0.0357389 V, headroom 463.871 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.09939 V, V_DSsat 0.0408344 V, headroom 1058.56 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.09669 V, V_DSsat 0.0408349 V, headroom 1055.85 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.434977 V, V_DSsat 0.152999 V, headroom 281.979 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.951055 V, V_DSsat 0.0609781 V, headroom 890.077 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.951057 V, V_DSsat 0.0608889 V, headroom 890.169 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.233638 V, V_DSsat 0.118137 V, headroom 115.501 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.23364 V, V_DSsat 0.118137 V, headroom 115.503 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.297517 V, V_DSsat 0.0545965 V, headroom 242.92 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.297785 V, V_DSsat 0.0545958 V, headroom 243.189 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.58352 V, V_DSsat 0.0834155 V, headroom 500.105 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.583516 V, V_DSsat 0.0834155 V, headroom 500.101 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.505063 V, V_DSsat 0.0806432 V, headroom 424.419 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.504797 V, V_DSsat 0.0806456 V, headroom 424.151 mV
  xtia.xcore.xmpo (output device): V_DS 1.05304 V, V_DSsat 0.081181 V, headroom 971.857 mV
  xtia.xcore.xmno (output sink): V_DS 0.566805 V, V_DSsat 0.122505 V, headroom 444.3 mV
IPH 11u: IN 0.499985 SUM 0.490814 OUT 1.23727 FA 0.23218 FB 0.233726 X 0.384773 G 0.76108
  xaicm.xcore.xmpt (OTA tail): V_DS 0.603402 V, V_DSsat 0.0743134 V, headroom 529.089 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.553451 V, V_DSsat 0.0361068 V, headroom 517.344 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.553464 V, V_DSsat 0.0361065 V, headroom 517.358 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 0.762687 V, V_DSsat 0.0385768 V, headroom 724.11 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.76108 V, V_DSsat 0.038577 V, headroom 722.503 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 0.858918 V, V_DSsat 0.0406202 V, headroom 818.298 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.499899 V, V_DSsat 0.175366 V, headroom 324.533 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.482135 V, V_DSsat 0.175366 V, headroom 306.77 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.09631 V, V_DSsat 0.040835 V, headroom 1055.48 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.11404 V, V_DSsat 0.0408315 V, headroom 1073.21 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.435011 V, V_DSsat 0.152999 V, headroom 282.012 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.951003 V, V_DSsat 0.0609824 V, headroom 890.02 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.95255 V, V_DSsat 0.0608756 V, headroom 891.674 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.232113 V, V_DSsat 0.118137 V, headroom 113.976 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.23366 V, V_DSsat 0.118137 V, headroom 115.523 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.152569 V, V_DSsat 0.0551337 V, headroom 97.4349 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.297797 V, V_DSsat 0.0545891 V, headroom 243.208 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.585733 V, V_DSsat 0.0834001 V, headroom 502.333 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.583543 V, V_DSsat 0.0834 V, headroom 500.143 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.649324 V, V_DSsat 0.0793945 V, headroom 569.93 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.504739 V, V_DSsat 0.0806305 V, headroom 424.108 mV
  xtia.xcore.xmpo (output device): V_DS 0.38217 V, V_DSsat 0.17682 V, headroom 205.35 mV
  xtia.xcore.xmno (output sink): V_DS 1.23719 V, V_DSsat 0.122504 V, headroom 1114.68 mV
min_headroom_mv = 97.4349
```

Smallest headroom at ss_cold: **97.4 mV** (row tia_headroom asks at least 50).

## ff_hot

```
IPH 10n: IN 0.491944 SUM 0.499638 OUT 0.552724 FA 0.245057 FB 0.245061 X 1.04021 G 0.33427
  xaicm.xcore.xmpt (OTA tail): V_DS 1.16962 V, V_DSsat 0.0922901 V, headroom 1077.33 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.455908 V, V_DSsat 0.0482008 V, headroom 407.707 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.46368 V, V_DSsat 0.0480309 V, headroom 415.649 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 1.27805 V, V_DSsat 0.0477292 V, headroom 1230.32 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.33427 V, V_DSsat 0.0479082 V, headroom 286.361 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.64573 V, V_DSsat 0.0510154 V, headroom 1594.71 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.491944 V, V_DSsat 0.0450433 V, headroom 446.901 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.499634 V, V_DSsat 0.0450433 V, headroom 454.59 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.45955 V, V_DSsat 0.0518947 V, headroom 1407.65 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.45187 V, V_DSsat 0.0518963 V, headroom 1399.98 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.989663 V, V_DSsat 0.173833 V, headroom 815.83 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.745004 V, V_DSsat 0.0819497 V, headroom 663.054 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.745009 V, V_DSsat 0.0818267 V, headroom 663.182 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.244988 V, V_DSsat 0.144212 V, headroom 100.776 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.244993 V, V_DSsat 0.144212 V, headroom 100.781 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.795125 V, V_DSsat 0.0646976 V, headroom 730.428 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.795934 V, V_DSsat 0.0646961 V, headroom 731.238 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.750791 V, V_DSsat 0.0932875 V, headroom 657.504 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.750735 V, V_DSsat 0.0932875 V, headroom 657.447 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.188845 V, V_DSsat 0.108168 V, headroom 80.6767 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.188088 V, V_DSsat 0.108205 V, headroom 79.883 mV
  xtia.xcore.xmpo (output device): V_DS 1.4272 V, V_DSsat 0.0923765 V, headroom 1334.82 mV
  xtia.xcore.xmno (output sink): V_DS 0.55265 V, V_DSsat 0.147561 V, headroom 405.089 mV
IPH 11u: IN 0.495413 SUM 0.495057 OUT 1.08174 FA 0.24409 FB 0.245081 X 0.870246 G 0.710881
  xaicm.xcore.xmpt (OTA tail): V_DS 1.16807 V, V_DSsat 0.0922901 V, headroom 1075.78 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.459024 V, V_DSsat 0.0481583 V, headroom 410.865 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.463448 V, V_DSsat 0.0480614 V, headroom 415.387 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 1.27569 V, V_DSsat 0.0477678 V, headroom 1227.93 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.710881 V, V_DSsat 0.0478699 V, headroom 663.011 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.26912 V, V_DSsat 0.0511489 V, headroom 1217.97 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.495327 V, V_DSsat 0.215991 V, headroom 279.336 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.490407 V, V_DSsat 0.215991 V, headroom 274.416 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.45608 V, V_DSsat 0.0518954 V, headroom 1404.19 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.461 V, V_DSsat 0.0518944 V, headroom 1409.1 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.989689 V, V_DSsat 0.173833 V, headroom 815.856 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.744959 V, V_DSsat 0.0819543 V, headroom 663.004 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.74595 V, V_DSsat 0.0818151 V, headroom 664.135 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.244022 V, V_DSsat 0.144212 V, headroom 99.8097 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.245013 V, V_DSsat 0.144212 V, headroom 100.801 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.626133 V, V_DSsat 0.0650057 V, headroom 561.127 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.795948 V, V_DSsat 0.0646897 V, headroom 731.258 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.757073 V, V_DSsat 0.0932733 V, headroom 663.8 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.75076 V, V_DSsat 0.0932729 V, headroom 657.487 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.352522 V, V_DSsat 0.104183 V, headroom 248.339 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.188029 V, V_DSsat 0.108188 V, headroom 79.8403 mV
  xtia.xcore.xmpo (output device): V_DS 0.897705 V, V_DSsat 0.196372 V, headroom 701.333 mV
  xtia.xcore.xmno (output sink): V_DS 1.08166 V, V_DSsat 0.14756 V, headroom 934.101 mV
min_headroom_mv = 79.8403
```

Smallest headroom at ff_hot: **79.8 mV** (row tia_headroom asks at least 50).

The crossings beyond these corners: `doc/runs/crossings.md` (79.8 mV smallest, ff devices
with high passives at 1.98 V and 70 C).
