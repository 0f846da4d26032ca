* GTRIM's one-hot lines as the logic drives them (rtl/filam_ctrl.sv), static, from .param gtrim:
* tap index t = min(gtrim, 64), GA<a> high for a = t / 8, GB<b> high for b = t mod 8. For the
* benches that run no logic; the channel's benches take the lines from the logic itself.
* gtrim = 26 is the nominal code, the one that trims the typical corner (doc/datasheet/tia.md).
.param gtrim=26
.param gt_t={min(gtrim, 64)}
.param gt_a={floor(gt_t/8)}
.param gt_b={gt_t - 8*floor(gt_t/8)}
VGA0 GA0 0 {gt_a == 0 ? vdd : 0}
VGA1 GA1 0 {gt_a == 1 ? vdd : 0}
VGA2 GA2 0 {gt_a == 2 ? vdd : 0}
VGA3 GA3 0 {gt_a == 3 ? vdd : 0}
VGA4 GA4 0 {gt_a == 4 ? vdd : 0}
VGA5 GA5 0 {gt_a == 5 ? vdd : 0}
VGA6 GA6 0 {gt_a == 6 ? vdd : 0}
VGA7 GA7 0 {gt_a == 7 ? vdd : 0}
VGA8 GA8 0 {gt_a == 8 ? vdd : 0}
VGB0 GB0 0 {gt_b == 0 ? vdd : 0}
VGB1 GB1 0 {gt_b == 1 ? vdd : 0}
VGB2 GB2 0 {gt_b == 2 ? vdd : 0}
VGB3 GB3 0 {gt_b == 3 ? vdd : 0}
VGB4 GB4 0 {gt_b == 4 ? vdd : 0}
VGB5 GB5 0 {gt_b == 5 ? vdd : 0}
VGB6 GB6 0 {gt_b == 6 ? vdd : 0}
VGB7 GB7 0 {gt_b == 7 ? vdd : 0}
