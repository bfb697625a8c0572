kind = "models"
kit = "sky130"

[models]
no_liberty = "a test case of the datasheet generator, with no liberty"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "function"
figure = "function.states_ok"
min = 16
unit = "states"
about = "states with the right step"

[[spec]]
name = "phase_error"
figure = "trim.phase_error_deg"
max = 8
unit = "deg"
about = "RMS phase error after trim"
samples = 3
corners = ["tt", "ss_hot"]
reason = "every corner and sample"

[[spec]]
name = "phase_error_pretrim"
figure = "trim.phase_error_pretrim_deg"
stretch = true
unit = "deg"
about = "RMS phase error before trim, printed only"

[[spec]]
name = "gain_avg"
figure = "trim.gain_avg_db"
min = -2
unit = "dB"
about = "average gain"

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = 0
unit = "dBm"
about = "IIP3"
stretch = true
corners = ["tt"]
reason = "a stretch figure at typical"

[[spec]]
name = "model_agreement"
figure = "model.agreement_deg"
max = 1.5
unit = "deg"
about = "model against transistors"

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack of the routed logic"
corners = ["tt"]
reason = "the flow script reports its own corners"
