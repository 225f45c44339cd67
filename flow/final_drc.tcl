read_db $::env(LPF_RESULTS)/6_final.odb

# The stock flow places fillers after detailed routing, so the router's own count misses them and the
# finished layout is checked again.
drt::check_drc -output_file $::env(LPF_REPORT)
puts "final_drc_markers = [[[ord::get_db_block] findMarkerCategory DRC] getMarkerCount]"
