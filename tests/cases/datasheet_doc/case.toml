# Made-up configuration for the datasheet generator's cases
include = "tests/cases/datasheet_doc/case.limits.toml"
name = "case-$design"

[vars]
design = "ibias_0u6"

[[cell]]
name = "miller_opamp"
ports = "vdd vss inp inn out ibias"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "open-loop DC gain over 3 samples"
stretch = true
samples = 3
statistic = "3sigma"
corners = ["tt_27", "ss_125"]

[[spec]]
name = "gain_samples"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "open-loop DC gain, least and greatest of 3 samples"
stretch = true
samples = 3
corners = ["tt_27", "ss_125"]
