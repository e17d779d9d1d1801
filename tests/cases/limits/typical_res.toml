[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typical"
cap = "nom"
