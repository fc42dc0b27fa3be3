# Timed paths of the whole library: every kind in each flavour, at the specification's five corners
corners = ["tt", "ss", "ff", "tt_cold", "tt_hot"]

[[path]]
name = "lib_r"
about = "INVx1_R A, NAND2xp33_R A (B=1), AOI22xp33_R A2 (A1=1 B1=0 B2=0), OAI21xp5_R A1 (A2=0 B=1), MAJx2_R A (B=1 C=0), XOR2xp5_R A positive (B=0), NAND3xp33_R A (B=1 C=1), BUFx4_R A"

[[path]]
name = "lib_l"
about = "BUFx4_L A, NAND3xp33_L B (A=1 C=1), MAJx2_L B (A=0 C=1), OAI21xp5_L B (A1=1 A2=0), XOR2xp5_L B negative (A=1), AOI22xp33_L B1 (A1=1 A2=0 B2=1), NAND2xp33_L B (A=1), INVx1_L A"

[[path]]
name = "lib_sl"
about = "NAND2xp33_SL A (B=1), XOR2xp5_SL A negative (B=1), MAJx2_SL C (A=1 B=0), INVx1_SL A, OAI21xp5_SL A2 (A1=0 B=1), AOI22xp33_SL B2 (A1=0 A2=1 B1=1), NAND3xp33_SL C (A=1 B=1), BUFx4_SL A"

[[path]]
name = "lib_mixed"
about = "INVx1_SL A, MAJx2_R B (A=1 C=0), NAND3xp33_L A (B=1 C=1), OAI21xp5_R B (A1=1 A2=1), AOI22xp33_SL A1 (A2=1 B1=1 B2=0), XOR2xp5_L A positive (B=0), NAND2xp33_R B (A=1), BUFx4_L A"
