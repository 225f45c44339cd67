include = "tests/cases/stretch/filter.limits.toml"

[[spec]]
name = "gbw_in_filter"
figure = "response.gbw_min_ghz"
min = 2.2
stretch = true

[[spec]]
name = "gbw_top"
figure = "response.gbw_max_ghz"
stretch = true

[[spec]]
name = "swing_block"
figure = "opamp_loaded.swing_mv"
min = 240
stretch = true
