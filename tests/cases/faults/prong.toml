# MAJx2_ASAP7_75t_R alone at tt, for the drop_slowest_state patch's test
[library]
cells = ["MAJx2_ASAP7_75t_R"]
corners = ["tt"]
specification = "limits.toml"
grids = "grids.toml"
