# Datasheet test limits: two corners and a few rows

kind = "models"
kit = "asap7"

[models]
no_liberty = "a test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0, wire_scale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100
params = {res_scale = 1.15, cap_scale = 1.10, wire_scale = 1.0}

[[spec]]
name = "lane_errors"
figure = "lane.bit_errors"
max = 0
unit = "bits"
about = "PRBS7 bit errors, transistors"

[[spec]]
name = "eye_height_ss"
figure = "lane.eye_height_mv"
min = 40
unit = "mV"
about = "eye height, slow corner, transistors"
corners = ["ss"]
reason = "the slow corner"

[[spec]]
name = "driver_pulldown"
figure = "driver.pulldown_ohm"
min = 36
max = 44
unit = "ohm"
about = "driver pull-down impedance"

[[spec]]
name = "train_time"
figure = "model.train_us"
max = 20
unit = "us"
about = "training time, model"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "tests"
about = "failed logic cases"
corners = ["tt"]
reason = "no corner bears on it"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
unit = "violations"
about = "violations after routing"
corners = ["tt"]
reason = "the flow times its own libraries"
