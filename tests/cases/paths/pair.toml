# A two-cell path for the timed-path tests, at CI's sample corners
corners = ["tt", "ss"]

[[path]]
name = "pair"
about = "INVx1_R A, NAND2xp33_R B (A=1)"
