include = "signoff/ember.limits.toml"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[bench]]
name = "model"
command = "python3 model/run.py"
cell = "bias"

[[spec]]
name = "trim_lsb"
figure = "dac.lsb_mv"
max = 2.5
unit = "mV"
about = "Largest trim step"
at = {temp = [-20, 85]}

[[spec]]
name = "comparator_offset"
figure = "comparator_offset.offset_signed_mv"
samples = 3
statistic = "sigma"
max = 2.5
unit = "mV"
about = "Sigma of the comparator offset"
corners = ["tt"]
reason = "mismatch at the typical corner"
