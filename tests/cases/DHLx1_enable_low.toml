# a deliberately wrong description of the kit latch: it claims the latch is open while CLK is low, and is
# consistent in itself, so only a simulation can refuse it
name = "DHLx1_ASAP7_75t_R"
kind = "latch"
ports = ["VSS", "VDD", "CLK", "D", "Q"]
supplies = {VDD = "primary_power", VSS = "primary_ground"}
clock = "CLK"
clock_edge = "fall"
data = "D"
outputs = {Q = "state"}
corners = ["tt", "ff", "ss"]

[liberty]
group = "latch"
variables = ["IQ", "IQN"]
enable = "!CLK"
data_in = "D"
functions = {Q = "IQ"}

[[delay]]
related = "CLK"
output = "Q"
timing_type = "falling_edge"
timing_sense = "non_unate"

[[delay]]
related = "D"
output = "Q"
timing_type = "combinational"
timing_sense = "positive_unate"

[[constraint]]
pin = "D"
related = "CLK"
kinds = ["setup", "hold"]

# a high pulse opens the latch and its closing edge stores D; a low pulse limits nothing
[[pulse]]
pin = "CLK"
when = "D"
levels = ["high"]
