# The fillers go in after detailed routing, so the router's own count does not cover the final layout.
read_db $::env(LPF_RESULTS)/6_final.odb
drt::check_drc -output_file $::env(LPF_REPORT)
puts "final_drc_markers = [[[ord::get_db_block] findMarkerCategory DRC] getMarkerCount]"
