# filam_ctrl: figures at each corner, added to the final report's metrics (6_report.json)
# for scripts/flow_figures.py. Run by the flow after its final report (POST_FINAL_REPORT_TCL),
# with the routed parasitics read and both corners loaded.

# activity: the clocks at 25 kHz and 5 kHz; RANGE, COMP and RST_N 0.1 transitions a CLK_CAL
# period (more than the channel makes), propagated through the logic; GTRIM none (static)
set_power_activity -input -activity 0.1 -clock [get_clocks CLK_CAL]
set_power_activity -input_ports [get_ports {GTRIM[*]}] -activity 0 -clock [get_clocks CLK_CAL]

foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" \
    [sta::time_sta_ui [sta::worst_slack_scene $corner max]]
  utl::metric_float "timing__hold__ws__corner:$corner" \
    [sta::time_sta_ui [sta::worst_slack_scene $corner min]]
  # design_power: internal, switching, leakage, total (W)
  utl::metric_float "power__total__corner:$corner" [lindex [sta::design_power $corner] 3]
}
