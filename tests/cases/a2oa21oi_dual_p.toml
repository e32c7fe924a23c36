# P network of ud_a2oa21oi_1 as the dual graph gives it, for comparison with the series case
top = "VDD"
bottom = "Y"
devices = [
    ["VDD", "p1", "A1"],
    ["VDD", "p1", "A2"],
    ["p1", "Y", "B1"],
    ["p1", "p2", "C1"],
    ["p2", "Y", "C2"],
]
