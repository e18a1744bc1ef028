kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = { vcc = 2.5 }

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vcc = 2.375 }

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vcc = 2.625 }

[[spec]]
name = "gain_high"
figure = "gain.gain_db"
max = 40
unit = "dB"
about = "Gain, highest"

[[spec]]
name = "gain_low"
figure = "gain.gain_db"
min = 30
unit = "dB"
about = "Gain, lowest"

[[spec]]
name = "offset"
figure = "gain.offset_mv"
min = -5
max = 5
unit = "mV"
samples = 2
corners = ["tt"]
about = "Offset with mismatch"

[[spec]]
name = "gain_hot"
figure = "gain.gain_db"
max = 40
unit = "dB"
corners = ["ss"]
at = { temp = 125, vdd = 1.14, vcc = 2.625 }
about = "Gain at the hot supply crossing"

[[spec]]
name = "swing"
figure = "gain.swing_v"
max = 1.0
unit = "V"
about = "Output swing"

[[spec]]
name = "bandwidth"
figure = "gain.bandwidth_mhz"
min = 10
unit = "MHz"
about = "Bandwidth"

[[spec]]
name = "gain_stretch"
figure = "gain.gain_db"
max = 36
unit = "dB"
stretch = true
about = "Gain, stretch goal"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = ""
corners = ["tt"]
about = "Failed checks"

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Worst setup slack"
