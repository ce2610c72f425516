# Corner table for the IBIS writer's tests, in the layout of the signoff limits file
kind = "models"

[[corner]]
name = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
vdd = 1.14
temp = 105

[[corner]]
name = "ff"
vdd = 1.26
temp = -40
