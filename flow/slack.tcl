# One corner an OpenSTA run, so no corner's latency leaks into another's.
set results $::env(RESULTS)
read_db $results/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set side $::env(SIDE)
set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
if {![string is double -strict $slack] || abs($slack) > 1e6} {
  error "no $side path was timed"
}
puts "$::env(FIGURE) = [format %.3f $slack]"
