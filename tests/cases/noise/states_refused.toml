# A study file whose victim names a state that does not sensitise its pin: (A * C) is a
# condition over the side inputs of MAJx2 pin B, but with A and C high the output does not
# follow B. `prong noise` must refuse it before any run.
name = "states_refused"

[circuit]
wire_layer = "M2"
wire_length_um = 20.0
coupling_ff = 0.5
load_ff = 10.0
input_slew_ps = 20.0
settle_ps = 50.0
max_step_ps = 2.0
options = ".option noopiter klu abstol=1e-9"

[arcs]
victims = ["NAND3xp33_ASAP7_75t_R:A", "MAJx2_ASAP7_75t_R:B:(A * C)"]
corners = ["tt_hot"]

[factors]
edges = ["rise", "fall"]
patterns = ["quiet_low", "quiet_high", "same", "opposite"]
skews = 9
skew_span = 1.0
vdd = [0.9, 1.0, 1.1]
ground = [0.0, 0.05, 0.1]

[sample]
seed = 20261220
points = 4

[search]
starts = 1
max_passes = 10
supply_only = false
