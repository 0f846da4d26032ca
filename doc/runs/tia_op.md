# Operating point of the input mirror and the transimpedance stage (design review R1)

Bench `benches/tia_op.sp`: the channel with static logic (CAL = 0, trim at mid-code, S/H
tracking, comparator off), static supply, at 10 nA on R1 and at 11 uA on R3 (the output device
at its largest current, OUT at the top of its swing). Figures from the channel with the
**extracted** input mirror and transimpedance cores (every device read through the bench's
VCVS replicas, `doc/failures/tia_op_extracted_probes.md`); the other blocks schematic.

- Command: `signoff run signoff/filam.toml` in `.ci/run` on a clean clone (row tia_headroom)
- Corners: tt; ss_cold (ss, 0 C, 1.62 V, resistors and capacitors high); ff_hot (ff, 70 C,
  1.98 V, low)
- Date: 2026-12-23, 08:34 to 08:45 UTC (commit 37d04b0: the OTA tail of four bias units, the
  redrawn input mirror, the transimpedance core's lvt VCP diode and own Kelvin tracks)

The lines below are copied from each corner's run.log (node voltages in V).

## tt

```
IPH 10n: IN 0.494483 SUM 0.499651 OUT 0.559963 FA 0.236262 FB 0.236258 X 0.771818 G 0.394564
  xaicm.xcore.xmpt4 (OTA tail, drain side): V_DS 0.834303 V, V_DSsat 0.0430332 V, headroom 791.27 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.509627 V, V_DSsat 0.0407809 V, headroom 468.846 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.514785 V, V_DSsat 0.0407096 V, headroom 474.075 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 1.02664 V, V_DSsat 0.041822 V, headroom 984.821 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.394564 V, V_DSsat 0.0419036 V, headroom 352.66 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.40543 V, V_DSsat 0.0437282 V, headroom 1361.71 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.494483 V, V_DSsat 0.0393379 V, headroom 455.145 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.499646 V, V_DSsat 0.0393379 V, headroom 460.308 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.27975 V, V_DSsat 0.045247 V, headroom 1234.51 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.2746 V, V_DSsat 0.045248 V, headroom 1229.35 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.698873 V, V_DSsat 0.161326 V, headroom 537.547 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.864602 V, V_DSsat 0.0694886 V, headroom 795.114 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.864599 V, V_DSsat 0.0693856 V, headroom 795.213 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.236194 V, V_DSsat 0.128244 V, headroom 107.95 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.236191 V, V_DSsat 0.128244 V, headroom 107.947 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.535532 V, V_DSsat 0.0582282 V, headroom 477.304 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.534971 V, V_DSsat 0.0582293 V, headroom 476.741 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.298852 V, V_DSsat 0.0875113 V, headroom 211.34 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.298859 V, V_DSsat 0.0875113 V, headroom 211.348 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.729166 V, V_DSsat 0.0895311 V, headroom 639.635 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.729724 V, V_DSsat 0.0895266 V, headroom 640.197 mV
  xtia.xcore.xmpo (output device): V_DS 1.23996 V, V_DSsat 0.0854529 V, headroom 1154.51 mV
  xtia.xcore.xmno (output sink): V_DS 0.559887 V, V_DSsat 0.132126 V, headroom 427.762 mV
IPH 11u: IN 0.497608 SUM 0.494274 OUT 1.16127 FA 0.235254 FB 0.236275 X 0.61654 G 0.737814
  xaicm.xcore.xmpt4 (OTA tail, drain side): V_DS 0.832947 V, V_DSsat 0.0430334 V, headroom 789.914 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.512381 V, V_DSsat 0.0407553 V, headroom 471.626 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.514617 V, V_DSsat 0.0407243 V, headroom 473.893 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 1.02447 V, V_DSsat 0.0418451 V, headroom 982.621 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.737814 V, V_DSsat 0.0418805 V, headroom 695.934 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.06218 V, V_DSsat 0.0438124 V, headroom 1018.37 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.497522 V, V_DSsat 0.191028 V, headroom 306.494 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.488841 V, V_DSsat 0.191028 V, headroom 297.814 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.27663 V, V_DSsat 0.0452476 V, headroom 1231.39 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.2853 V, V_DSsat 0.0452458 V, headroom 1240.05 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.698898 V, V_DSsat 0.161326 V, headroom 537.572 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.864561 V, V_DSsat 0.0694924 V, headroom 795.069 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.865583 V, V_DSsat 0.0693753 V, headroom 796.208 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.235186 V, V_DSsat 0.128244 V, headroom 106.942 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.236207 V, V_DSsat 0.128244 V, headroom 107.964 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.381262 V, V_DSsat 0.0585662 V, headroom 322.696 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.534982 V, V_DSsat 0.0582237 V, headroom 476.758 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.300904 V, V_DSsat 0.0874982 V, headroom 213.405 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.298883 V, V_DSsat 0.0874981 V, headroom 211.385 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.882393 V, V_DSsat 0.0883054 V, headroom 794.087 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.729672 V, V_DSsat 0.0895121 V, headroom 640.159 mV
  xtia.xcore.xmpo (output device): V_DS 0.638167 V, V_DSsat 0.183993 V, headroom 454.173 mV
  xtia.xcore.xmno (output sink): V_DS 1.1612 V, V_DSsat 0.132125 V, headroom 1029.07 mV
min_headroom_mv = 106.942
```

## ss_cold

```
IPH 10n: IN 0.496804 SUM 0.499619 OUT 0.566884 FA 0.233705 FB 0.233698 X 0.531247 G 0.437567
  xaicm.xcore.xmpt4 (OTA tail, drain side): V_DS 0.570776 V, V_DSsat 0.0389717 V, headroom 531.804 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.551848 V, V_DSsat 0.0359775 V, headroom 515.87 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.554733 V, V_DSsat 0.0359431 V, headroom 518.789 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 0.786268 V, V_DSsat 0.0383072 V, headroom 747.961 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.437567 V, V_DSsat 0.0383487 V, headroom 399.218 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.18243 V, V_DSsat 0.0396459 V, headroom 1142.79 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.496804 V, V_DSsat 0.0357389 V, headroom 461.065 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.49961 V, V_DSsat 0.0357389 V, headroom 463.872 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.09949 V, V_DSsat 0.0408344 V, headroom 1058.66 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.09669 V, V_DSsat 0.0408349 V, headroom 1055.85 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.434977 V, V_DSsat 0.152999 V, headroom 281.979 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.951064 V, V_DSsat 0.060978 V, headroom 890.086 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.951057 V, V_DSsat 0.0608889 V, headroom 890.168 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.233638 V, V_DSsat 0.118137 V, headroom 115.501 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.233631 V, V_DSsat 0.118137 V, headroom 115.494 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.297516 V, V_DSsat 0.0545965 V, headroom 242.92 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.296604 V, V_DSsat 0.0545991 V, headroom 242.004 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.266763 V, V_DSsat 0.0839922 V, headroom 182.771 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.266775 V, V_DSsat 0.0839922 V, headroom 182.783 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.82182 V, V_DSsat 0.0797663 V, headroom 742.054 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.822729 V, V_DSsat 0.0797595 V, headroom 742.969 mV
  xtia.xcore.xmpo (output device): V_DS 1.05304 V, V_DSsat 0.081181 V, headroom 971.856 mV
  xtia.xcore.xmno (output sink): V_DS 0.566807 V, V_DSsat 0.122505 V, headroom 444.302 mV
IPH 11u: IN 0.499797 SUM 0.490812 OUT 1.23727 FA 0.232178 FB 0.233719 X 0.384773 G 0.761081
  xaicm.xcore.xmpt4 (OTA tail, drain side): V_DS 0.569527 V, V_DSsat 0.0389719 V, headroom 530.555 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.554425 V, V_DSsat 0.035956 V, headroom 518.469 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.554608 V, V_DSsat 0.0359538 V, headroom 518.654 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 0.7842 V, V_DSsat 0.0383266 V, headroom 745.874 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.761081 V, V_DSsat 0.0383292 V, headroom 722.751 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 0.858918 V, V_DSsat 0.0397173 V, headroom 819.201 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.499711 V, V_DSsat 0.175366 V, headroom 324.345 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.482133 V, V_DSsat 0.175366 V, headroom 306.767 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.0965 V, V_DSsat 0.040835 V, headroom 1055.67 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.11404 V, V_DSsat 0.0408315 V, headroom 1073.21 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.435012 V, V_DSsat 0.152999 V, headroom 282.013 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.951009 V, V_DSsat 0.0609827 V, headroom 890.027 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.95255 V, V_DSsat 0.0608752 V, headroom 891.675 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.232111 V, V_DSsat 0.118137 V, headroom 113.974 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.233652 V, V_DSsat 0.118137 V, headroom 115.515 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.15257 V, V_DSsat 0.0551343 V, headroom 97.4353 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.296617 V, V_DSsat 0.0545918 V, headroom 242.025 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.268655 V, V_DSsat 0.0839751 V, headroom 184.68 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.266804 V, V_DSsat 0.0839751 V, headroom 182.829 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.966402 V, V_DSsat 0.0786884 V, headroom 887.714 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.822665 V, V_DSsat 0.0797425 V, headroom 742.922 mV
  xtia.xcore.xmpo (output device): V_DS 0.382168 V, V_DSsat 0.17682 V, headroom 205.348 mV
  xtia.xcore.xmno (output sink): V_DS 1.23719 V, V_DSsat 0.122504 V, headroom 1114.69 mV
min_headroom_mv = 97.4353
```

## ff_hot

```
IPH 10n: IN 0.491937 SUM 0.499638 OUT 0.552725 FA 0.245057 FB 0.245053 X 1.04021 G 0.334278
  xaicm.xcore.xmpt4 (OTA tail, drain side): V_DS 1.12539 V, V_DSsat 0.0492649 V, headroom 1076.13 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.457842 V, V_DSsat 0.0479485 V, headroom 409.894 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.46573 V, V_DSsat 0.0478252 V, headroom 417.904 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 1.2977 V, V_DSsat 0.0474564 V, headroom 1250.24 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.334277 V, V_DSsat 0.0475885 V, headroom 286.689 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.64572 V, V_DSsat 0.0500556 V, headroom 1595.67 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.491937 V, V_DSsat 0.0450436 V, headroom 446.894 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.499634 V, V_DSsat 0.0450436 V, headroom 454.591 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.45955 V, V_DSsat 0.0518966 V, headroom 1407.66 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.45187 V, V_DSsat 0.0518982 V, headroom 1399.97 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.989663 V, V_DSsat 0.173833 V, headroom 815.83 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.745012 V, V_DSsat 0.0819496 V, headroom 663.062 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.745009 V, V_DSsat 0.0818267 V, headroom 663.182 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.244989 V, V_DSsat 0.144212 V, headroom 100.776 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.244985 V, V_DSsat 0.144212 V, headroom 100.773 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.795125 V, V_DSsat 0.0646975 V, headroom 730.427 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.794503 V, V_DSsat 0.0646986 V, headroom 729.804 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.339619 V, V_DSsat 0.0938889 V, headroom 245.73 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.339628 V, V_DSsat 0.0938889 V, headroom 245.739 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.600017 V, V_DSsat 0.104051 V, headroom 495.966 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.600634 V, V_DSsat 0.104046 V, headroom 496.588 mV
  xtia.xcore.xmpo (output device): V_DS 1.4272 V, V_DSsat 0.0923765 V, headroom 1334.82 mV
  xtia.xcore.xmno (output sink): V_DS 0.552651 V, V_DSsat 0.147561 V, headroom 405.09 mV
IPH 11u: IN 0.495344 SUM 0.495059 OUT 1.08174 FA 0.244091 FB 0.245072 X 0.870246 G 0.710882
  xaicm.xcore.xmpt4 (OTA tail, drain side): V_DS 1.12387 V, V_DSsat 0.0492652 V, headroom 1074.6 mV
  xaicm.xcore.xma1 (OTA pair, IN side): V_DS 0.460924 V, V_DSsat 0.0479166 V, headroom 413.007 mV
  xaicm.xcore.xma2 (OTA pair, VREF side): V_DS 0.465478 V, V_DSsat 0.0478453 V, headroom 417.632 mV
  xaicm.xcore.xmna3 (OTA mirror): V_DS 1.29539 V, V_DSsat 0.0474843 V, headroom 1247.91 mV
  xaicm.xcore.xmna4 (OTA output sink): V_DS 0.710881 V, V_DSsat 0.0475607 V, headroom 663.321 mV
  xaicm.xcore.xmpa4 (OTA output source): V_DS 1.26912 V, V_DSsat 0.0501551 V, headroom 1218.96 mV
  xaicm.xcore.xmnin (mirror input): V_DS 0.495258 V, V_DSsat 0.215991 V, headroom 279.267 mV
  xaicm.xcore.xmno1 (mirror output): V_DS 0.490409 V, V_DSsat 0.215991 V, headroom 274.417 mV
  xaicm.xcore.xmpk0 (keep-alive into IN): V_DS 1.45615 V, V_DSsat 0.0518973 V, headroom 1404.26 mV
  xaicm.xcore.xmpk1 (keep-alive into D4): V_DS 1.46099 V, V_DSsat 0.0518963 V, headroom 1409.1 mV
  xtia.xcore.xmt (op-amp tail): V_DS 0.989688 V, V_DSsat 0.173833 V, headroom 815.855 mV
  xtia.xcore.xm1 (pair, SNS side): V_DS 0.744968 V, V_DSsat 0.081954 V, headroom 663.014 mV
  xtia.xcore.xm2 (pair, VREF side): V_DS 0.745949 V, V_DSsat 0.0818154 V, headroom 664.134 mV
  xtia.xcore.xmfa (folding sink FA): V_DS 0.244023 V, V_DSsat 0.144212 V, headroom 99.8108 mV
  xtia.xcore.xmfb (folding sink FB): V_DS 0.245004 V, V_DSsat 0.144212 V, headroom 100.792 mV
  xtia.xcore.xmca (NMOS cascode, X side): V_DS 0.626131 V, V_DSsat 0.0650054 V, headroom 561.126 mV
  xtia.xcore.xmcb (NMOS cascode, diode side): V_DS 0.794516 V, V_DSsat 0.0646926 V, headroom 729.823 mV
  xtia.xcore.xmmx (PMOS mirror, X side): V_DS 0.341961 V, V_DSsat 0.093875 V, headroom 248.086 mV
  xtia.xcore.xmmd (PMOS mirror, diode side): V_DS 0.339655 V, V_DSsat 0.0938749 V, headroom 245.78 mV
  xtia.xcore.xmkx (PMOS cascode, X side): V_DS 0.767634 V, V_DSsat 0.102569 V, headroom 665.065 mV
  xtia.xcore.xmkd (PMOS cascode, diode side): V_DS 0.600575 V, V_DSsat 0.104029 V, headroom 496.546 mV
  xtia.xcore.xmpo (output device): V_DS 0.897702 V, V_DSsat 0.196372 V, headroom 701.33 mV
  xtia.xcore.xmno (output sink): V_DS 1.08166 V, V_DSsat 0.14756 V, headroom 934.104 mV
min_headroom_mv = 99.8108
```

Smallest headroom at ss_cold: **97.4 mV** (row tia_headroom asks at least 50); tt 106.9, ss_cold
97.4, ff_hot 99.8 mV.

The crossings beyond these corners: `doc/runs/crossings.md` (96.5 mV smallest, ff devices at
1.62 V and 70 C).
