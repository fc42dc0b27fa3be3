# MAJx2_ASAP7_75t_R pin B at 125 C, a pin of two states, for the tests of `prong noise --states`
# that expand, choose and refuse states before any run. Cut from studies/ci.toml to a sample of 4
# points without the glitch part or the supply-only search.
name = "states_majx2"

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
victims = ["MAJx2_ASAP7_75t_R:B"]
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
