# The survivors of the random draw at the review after the sixth landing: seed 777, 200 one-device
# mutants of each F slice's and the converter's description (a gate, drain or source moved to
# another net, or a device dropped), judged by the switch-level check and the image check alone.
# er_xornor_sabl_x1's `drop MON2` was drawn twice; it is one case here.
[[mutant]]
cell = "er_xornor_static_x1"
device = "MNN1"
terminal = "s"
from = "VSS"
to = "A"

[[mutant]]
cell = "er_xornor_sabl_x1"
device = "MON2"
drop = true

[[mutant]]
cell = "er_s2d_x1"
device = "MNB"
terminal = "s"
from = "VSS"
to = "clkb"

[[mutant]]
cell = "er_s2d_x1"
device = "MPA"
terminal = "s"
from = "VDD"
to = "CLK"

[[mutant]]
cell = "er_s2d_x1"
device = "MNB"
terminal = "s"
from = "VSS"
to = "D"

[[mutant]]
cell = "er_s2d_x1"
device = "MPB"
terminal = "s"
from = "VDD"
to = "CLK"
