# The plain AND2 tree: B drains into the upper pair's source node and B_N straight into Y
cell = "mcml_plain_and2"
devices = [
    ["MT", "nmos", "tail", "tail", "VRFN", "VSS", "VSS"],
    ["MB", "nmos", "lower", "up", "B", "tail", "VSS"],
    ["MBN", "nmos", "lower", "Y", "B_N", "tail", "VSS"],
    ["MA", "nmos", "pair", "Y_N", "A", "up", "VSS"],
    ["MAN", "nmos", "pair", "Y", "A_N", "up", "VSS"],
    ["MP1", "pmos", "load", "Y_N", "VRFP", "VDD", "VDD"],
    ["MP2", "pmos", "load", "Y", "VRFP", "VDD", "VDD"],
]
