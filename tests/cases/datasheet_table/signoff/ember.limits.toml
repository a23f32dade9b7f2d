# Limits of the datasheet table's test case
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[spec]]
name = "conversion_gain"
figure = "conversion.gain_db"
min = 12
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "trim_offset"
figure = "trim.offset_after_mv"
max = 4
unit = "mV"
about = "Offset after trim"
samples = 2
corners = ["tt", "slow", "fast"]

[[spec]]
name = "offset_before_trim"
figure = "trim.offset_before_mv"
stretch = true
unit = "mV"
about = "Offset before trim"
samples = 2
corners = ["tt", "slow", "fast"]

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "Model against the transistors"
corners = ["tt"]
reason = "typical corner only"
