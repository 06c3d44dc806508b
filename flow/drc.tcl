# The check runs in a session of its own: after extract_parasitics, check_drc in the
# same session reports hundreds of shorts and spacing faults that are not in the layout.
read_db $::env(FINAL_ODB)
drt::check_drc -output_file $::env(DRC_REPORT)
