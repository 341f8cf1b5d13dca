# Included by results_config.toml: the logic row, as a limits file holds it.
[[spec]]
name = "sequencer_bench"
figure = "sequencer_bench.failures"
max = 0
