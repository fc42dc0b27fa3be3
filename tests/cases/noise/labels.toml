# Victim labels that need quoting in a jobs file, at two corners, for the jobs-file tests. It is
# never run; its circuit and factors are those of batch.toml.
name = "labels"

[circuit]
wire_layer = "M2"
wire_length_um = 20.0
coupling_ff = 0.5
load_ff = 10.0
input_slew_ps = 20.0
settle_ps = 50.0
max_step_ps = 2.0
options = ".option noopiter klu abstol=1e-9"
retry_options = [".option noopiter abstol=1e-9", ".option noopiter klu abstol=1e-9 pivtol=1e-20 pivrel=1e-5", ".option klu abstol=1e-9 rshunt=1e11"]

[arcs]
victims = ["BUFx4_ASAP7_75t_R:A", "XOR2xp5_ASAP7_75t_R:A:!B", "AOI22xp33_ASAP7_75t_R:A1:(A2 * !B1 * B2)"]
corners = ["tt_hot", "tt_cold"]

[factors]
edges = ["rise", "fall"]
patterns = ["quiet_low", "quiet_high", "same", "opposite"]
skews = 5
skew_span = 1.0
vdd = [0.9, 1.0]
ground = [0.0]

[sample]
seed = 20261220
points = 6

[glitch]
points = 4

[search]
starts = 1
max_passes = 10
supply_only = false
