# Limits of the results table cases, in the form of the specification's

kind = "models"
kit = "sky130"

[models]
no_liberty = "the results table cases read a values.csv and simulate nothing"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "gain"
figure = "envelope.gain_db"
min = -6
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "ready_time"
figure = "startup.ready_us"
max = 80
unit = "us"
about = "Enable to ready"

[[spec]]
name = "offset_mismatch"
figure = "offset.offset_mv"
max = 2
unit = "mV"
samples = 3
about = "Offset after trim, every sample"

[[spec]]
name = "offset_untrimmed"
figure = "offset.raw_offset_mv"
unit = "mV"
samples = 3
statistic = "sigma"
stretch = true
about = "Offset before trim, sigma"

[[spec]]
name = "supply_current"
figure = "decode.idd_ua"
max = 7
unit = "uA"
corners = ["tt"]
reason = "the supply current is stated at typical alone"
about = "Supply current"

[[spec]]
name = "decode_h10"
figure = "decode.bit_errors"
max = 0
unit = "bits"
stretch = true
at = {h = 0.1}
about = "Bit errors at h = 10 %"
