# A sign-off configuration cut down for the results table's tests: its rows' figures and
# one bench with no corners. The limits file it includes holds the logic row.
include = "tests/cases/results_config.limits.toml"

[[bench]]
name = "range"

[[bench]]
name = "sequencer_bench"
command = "make -s sequencer-bench"
no_corners = "a zero-delay logic bench"

[[spec]]
name = "inl"
figure = "linearity.inl_pct"

[[spec]]
name = "inl_stretch"
figure = "linearity.inl_pct"

[[spec]]
name = "spread"
figure = "spread.lane_max_diff_pct"

[[spec]]
name = "range_ratio"
figure = "range.fs_ratio"
