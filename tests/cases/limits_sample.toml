kind = "models"

[[corner]]
name = "tt"
vdd = 1.8

[[spec]]
name = "settling"
figure = "residue.settle_error_mv"
max = 2.0

[[spec]]
name = "coefficient_a"
figure = "residue.a"
min = 1.9198
max = 1.9782

[[spec]]
name = "broken"
figure = "residue.a"
min = low
