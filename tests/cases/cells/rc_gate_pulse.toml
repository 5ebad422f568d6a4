# ---------------------------------------------------------------------------
# rc_gate_pulse  rc_gate with pulse widths on CLK
# ---------------------------------------------------------------------------
# The netlist is rc_gate.spice. A CLK low pulse leaves n charging from D
# for exactly the pulse width, and CLK then carries n to Q.
name             = "rc_gate"
netlist          = "kit"
side_slew        = 0.05
capacitance_slew = 0.1

[[pin]]
name      = "CLK"
direction = "input"
clock     = true

[[pin]]
name      = "D"
direction = "input"

[[pin]]
name           = "Q"
direction      = "output"
state_function = "(CLK*D)"

[[pg_pin]]
name         = "VGND"
pg_type      = "primary_ground"
voltage_name = "VGND"

[[pg_pin]]
name         = "VPWR"
pg_type      = "primary_power"
voltage_name = "VPWR"

[[arc]]
name         = "clk_to_q"
pin          = "Q"
related_pin  = "CLK"
timing_type  = "combinational"
timing_sense = "positive_unate"

[[arc.state]]
name   = "D high"
start  = { CLK = 0, D = 1, Q = 0 }
events = [
    { pin = "CLK", to = 1, Q = 1, measure = true },
    { pin = "CLK", to = 0, Q = 0, measure = true },
]

[[constraint]]
name        = "clk_pulse"
pin         = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
output      = "Q"

# n is set to 0 in the prelude, and the low pulse must charge it past 90%
[[constraint.state]]
name       = "D changed to 1 while CLK high"
table      = "fall_constraint"
start      = { CLK = 1, D = 1, Q = 0 }
prelude    = [
    { pin = "D",   to = 0 },
    { pin = "CLK", to = 0 },
    { pin = "CLK", to = 1 },
    { pin = "D",   to = 1 },
]
outcome    = "pulse"
delay_from = "closing"

# Q is high before the opening edge, and the low pulse must discharge n
[[constraint.state]]
name       = "D changed to 0 while CLK high"
table      = "fall_constraint"
start      = { CLK = 1, D = 0, Q = 0 }
prelude    = [
    { pin = "D",   to = 1 },
    { pin = "CLK", to = 0 },
    { pin = "CLK", to = 1 },
    { pin = "D",   to = 0 },
]
outcome    = "stand"

# Q is CLK 50 ps late, so a high pulse passes once its top reaches 90%
[[constraint.state]]
name       = "D held 1"
table      = "rise_constraint"
start      = { CLK = 0, D = 1, Q = 0 }
outcome    = "pulse"
delay_from = "opening"

[[capacitance]]
pin  = "CLK"
hold = { D = 1 }

[[capacitance]]
pin  = "D"
hold = { CLK = 0 }
