# test input for tests/test_datasheet.py: the drawn core's configuration

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "core_input_ron"
figure = "core_ron.ron_input_max"
max = 40
unit = "ohm"
about = "Input switch on-resistance"
