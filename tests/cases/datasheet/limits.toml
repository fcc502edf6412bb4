# test limits
kind = "models"

[models]
no_liberty = "a reason"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff"
vdd = 1.32
temp = 105

[[spec]]
name = "read_access_full"
figure = "read.access_ns"
max = 4.0
unit = "ns"
corners = ["ss"]
at = {vdd = 1.08, temp = [-40, 105]}
about = "read access, 1.08 V"

[[spec]]
name = "hold_snm"
min = 120
unit = "mV"
about = "hold margin, \"schematic\""

[[spec]]
name = "column_area"
stretch = true
unit = "um2"
about = "bounding box"
