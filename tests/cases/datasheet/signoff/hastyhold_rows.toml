# test input for tests/test_datasheet.py: two corners and the rows the datasheet traces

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
res = "high"
cap = "high"

[[spec]]
name = "settle"
figure = "settle.err_mv"
max = 0.49
unit = "mV"
about = "Hold settling error"

[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_dbc"
min = 60
unit = "dBc"
about = "SFDR"

[[spec]]
name = "ota_gain"
figure = "ota.a0_db"
min = 70
unit = "dB"
about = "OTA open-loop DC gain"

[[spec]]
name = "pm_hold"
figure = "loop.pm_dm_deg"
min = 60
unit = "deg"
about = "Phase margin of the hold loop"

[[spec]]
name = "pm_cm"
figure = "loop.pm_cm_deg"
min = 60
unit = "deg"
about = "Phase margin of the worst common-mode loop"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 200
unit = "uV"
about = "Differential input-referred noise"
at = {temp = 85}

[[spec]]
name = "power"
figure = "func.pwr_mw"
max = 9.5
unit = "mW"
about = "Supply power"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.sndr_err_db"
max = 2.0
unit = "dB"
about = "Model against the transistors' SNDR"

[[spec]]
name = "sndr_model"
figure = "model.sndr4k_db"
min = 59
unit = "dB"
about = "SNDR from the model"
stretch = true
