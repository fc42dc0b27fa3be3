# One batch cut from studies/ci.toml for the jobs-file tests: BUFx4_ASAP7_75t_R pin A at tt_hot.
# The space is cut to 5 skews, VDD at 0.9 and 1.0 and ground at 0, with 6 sample points, 4 glitch
# points and no supply-only search, so that the batch runs in a few minutes on one worker (seen:
# 207 transients in 145 s). With CI's factors and 6 glitch points the same batch ran 1,215
# transients in 814 s (seen), because its searches took up to 10 passes from the small sample.
# The pass limit is CI's.
name = "batch"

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
victims = ["BUFx4_ASAP7_75t_R:A"]
corners = ["tt_hot"]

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
