kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "low_first"
figure = "margin.margin_mv"
min = 40
unit = "mV"
about = "worst sample first"
samples = 2

[[spec]]
name = "low_last"
figure = "margin.margin_mv"
min = 40
unit = "mV"
about = "worst sample last"
samples = 2

[[spec]]
name = "high_first"
figure = "access.t_access_ns"
max = 10
unit = "ns"
about = "worst condition first"
at = {temp = [0, 85]}

[[spec]]
name = "high_last"
figure = "access.t_access_ns"
max = 10
unit = "ns"
about = "worst condition last"
at = {temp = [0, 85]}

[[spec]]
name = "access"
figure = "access.t_access_ns"
max = 10
unit = "ns"
about = "met with room"

[[spec]]
name = "function"
figure = "macro.errors"
max = 0
unit = "bits"
about = "met at the limit"

[[spec]]
name = "never_run"
figure = "model.access_error_pct"
max = 15
unit = "%"
about = "no figure"

[[spec]]
name = "read_margin"
figure = "margin.margin_mv"
min = 40
unit = "mV"
about = "limit of the make mc counts"
samples = 2
