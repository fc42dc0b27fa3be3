# The shipped grid of MAJx2_ASAP7_75t_R at tt, the smallest grid file that characterise accepts

[[grid]]
cell = "MAJx2_ASAP7_75t_R"
corner = "tt"
pin = "A"
index_1 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
index_2 = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]

[[grid]]
cell = "MAJx2_ASAP7_75t_R"
corner = "tt"
pin = "B"
index_1 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
index_2 = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]

[[grid]]
cell = "MAJx2_ASAP7_75t_R"
corner = "tt"
pin = "C"
index_1 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
index_2 = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]
