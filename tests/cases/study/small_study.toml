# Small sizing study for the study tests
[study]
design = "../../../designs/rung_ladder8.toml"

# NMOS units at the committed Ir, the 8 um unit pinching off before it
[[grid]]
polarity = "nmos"
gate_line = "tracking"
units = [[36.0, 3.7, 4], [48.0, 5.0, 8], [8.0, 3.0, 2]]  # W, L, fingers
overdrive_v = [0.3]
v_hold = [0.2]
ir_ua = [85.0]

# One PMOS unit with its gates at vss
[[grid]]
polarity = "pmos"
gate_line = "rail"
units = [[36.0, 3.7, 4]]
overdrive_v = [0.3]
v_hold = [0.9]
ir_ua = [60.0]
