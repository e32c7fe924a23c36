# P network of ud_a2oa21oi_1 with A1 and A2 in series, where the dual needs them in parallel
top = "VDD"
bottom = "Y"
devices = [
    ["VDD", "p0", "A1"],
    ["p0", "p1", "A2"],
    ["p1", "Y", "B1"],
    ["p1", "p2", "C1"],
    ["p2", "Y", "C2"],
]
