# Trimmed configuration of the datasheet cases
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "sink_top"
figure = "compliance.sink_top_v"
max = 3.5
unit = "V"
about = "highest sink-node voltage of the compliance sweep"

[[spec]]
name = "pulse_cathodic"
figure = "pulse.cathodic_us"
min = 159
max = 161
unit = "us"
corners = ["tt", "ss_hot_low"]
reason = "two corners keep the case short"
about = "cathodic sink current above half its value"
