# a deliberately wrong description of the kit's asynchronous flop: it claims that QN is high with RESETN and SETN
# both low, and is consistent in itself, so only a simulation can refuse it
name = "DFFASRHQNx1_ASAP7_75t_R"
kind = "flop"
ports = ["VSS", "VDD", "CLK", "D", "RESETN", "SETN", "QN"]
supplies = {VDD = "primary_power", VSS = "primary_ground"}
clock = "CLK"
clock_edge = "rise"
data = "D"
outputs = {QN = "!state"}
corners = ["tt", "ff", "ss"]

[[asynchronous]]
pin = "RESETN"
active = 0
forces = 0

[[asynchronous]]
pin = "SETN"
active = 0
forces = 1

[liberty]
group = "ff"
variables = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESETN"
preset = "!SETN"
clear_preset_var1 = "L"
clear_preset_var2 = "H"
functions = {QN = "IQN"}

[[delay]]
related = "CLK"
output = "QN"
timing_type = "rising_edge"
timing_sense = "non_unate"

[[delay]]
related = "RESETN"
output = "QN"
edge = "assert"
timing_type = "preset"
timing_sense = "negative_unate"

[[delay]]
related = "SETN"
output = "QN"
edge = "assert"
timing_type = "clear"
timing_sense = "positive_unate"

[[constraint]]
pin = "D"
related = "CLK"
kinds = ["setup", "hold"]

[[recovery]]
pin = "RESETN"
related = "CLK"
kinds = ["recovery", "removal"]

[[recovery]]
pin = "SETN"
related = "CLK"
kinds = ["recovery", "removal"]

[[pulse]]
pin = "CLK"
when = "D"

[[pulse]]
pin = "RESETN"
levels = ["low"]
when = ["CLK", "D"]

[[pulse]]
pin = "SETN"
levels = ["low"]
when = ["CLK", "D"]
