# OpenSTA on the flow's final layout of ctrl (flow/ctrl/run.sh runs it in openroad): the routed design
# (6_final.odb) with the flow's extracted parasitics (6_final.spef, OpenRCX with the platform's rules) at
# the slow and the fast Liberty corner of flow/ctrl/config.mk, under the committed SDC. Writes, for each
# corner, the worst setup (max) and hold (min) path and check_setup's findings into $CTRL_REPORTS.
set results $::env(CTRL_RESULTS)
set reports $::env(CTRL_REPORTS)
file mkdir $reports

read_db $results/6_final.odb
define_corners slow fast
foreach lib $::env(CTRL_SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(CTRL_FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_sdc $::env(CTRL_SDC)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Unconstrained endpoints, missing clocks or delays and loops: an empty file is clean.
check_setup -verbose > $reports/check_setup.rpt

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full -fields {slew cap input_pins} \
    -digits 4 > $reports/${corner}_setup.rpt
  report_checks -path_delay min -corner $corner -format full -fields {slew cap input_pins} \
    -digits 4 > $reports/${corner}_hold.rpt
}
