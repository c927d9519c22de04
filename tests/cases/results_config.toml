include = "tests/cases/results_spec.limits.toml"

[[spec]]
name = "decode_eye"
figure = "decode.eye_bits"
min = 0.5
unit = "bits"
about = "Error-free sampling range"

[[spec]]
name = "decode_deep"
figure = "decode.bit_errors"
max = 0
unit = "bits"
at = {h = 0.9, amp = 0.5}
corners = ["tt"]
reason = "a carrier run held at typical"
about = "Bit errors at h = 90 %, 500 mV"

[[spec]]
name = "core_iav"
figure = "core.iav_ua"
min = 1.275
max = 1.725
unit = "uA"
about = "Average current of the core alone"
