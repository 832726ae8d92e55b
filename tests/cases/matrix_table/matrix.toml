# Table test matrix
include = "tests/cases/matrix_table/limits.toml"

[[spec]]
name = "qual"
figure = "ac.q"
stretch = true

[[spec]]
name = "lin"
figure = "gm_dc.lin_err_pct"
max = 1
unit = "%"
