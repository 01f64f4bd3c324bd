# test input for tests/test_datasheet.py: a small whole-circuit configuration

include = "signoff/hastyhold_rows.toml"

[[bench]]
name = "settle"
deck = "benches/settle.sp"
