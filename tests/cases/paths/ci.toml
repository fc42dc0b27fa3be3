# Timed paths of CI's sample: the cells of prong.toml's [sample], at its corners
corners = ["tt", "ss"]

[[path]]
name = "ci_slow_state"
about = "INVx1_R A, NAND2xp33_R A (B=1), AOI22xp33_R A1 in its slowest state (A2=1 B1=0 B2=1), XOR2xp5_L A positive (B=0), BUFx4_SL A"

[[path]]
name = "ci_fast_state"
about = "BUFx4_SL A, XOR2xp5_L B negative (A=1), AOI22xp33_R A1 in its fastest state (A2=1 B1=0 B2=0), NAND2xp33_R B (A=1), INVx1_R A, BUFx4_SL A"

[[path]]
name = "ci_long"
about = "INVx1_R A, XOR2xp5_L A negative (B=1), NAND2xp33_R A (B=1), AOI22xp33_R B2 (A1=0 A2=1 B1=1), BUFx4_SL A, INVx1_R A, XOR2xp5_L B positive (A=0), BUFx4_SL A"

[[path]]
name = "ci_short"
about = "NAND2xp33_R B (A=1), INVx1_R A, AOI22xp33_R B1 (A1=0 A2=0 B2=1), XOR2xp5_L A positive (B=0)"
