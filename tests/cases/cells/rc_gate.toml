# ---------------------------------------------------------------------------
# rc_gate  ideal clock gate whose boundary has a closed form
# ---------------------------------------------------------------------------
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
name            = "d_setup"
pin             = "D"
related_pin     = "CLK"
timing_type     = "setup_rising"
output          = "Q"
related_returns = true

[[constraint.state]]
name       = "enable"
table      = "rise_constraint"
start      = { CLK = 0, D = 0, Q = 0 }
outcome    = "pulse"
delay_from = "CLK"

[[constraint.state]]
name    = "disable"
table   = "fall_constraint"
start   = { CLK = 0, D = 1, Q = 0 }
outcome = "stand"

[[constraint]]
name            = "d_hold"
pin             = "D"
related_pin     = "CLK"
timing_type     = "hold_rising"
output          = "Q"
related_returns = true

[[constraint.state]]
name    = "Q stays low as D rises"
table   = "rise_constraint"
start   = { CLK = 0, D = 0, Q = 0 }
outcome = "stand"

[[constraint.state]]
name       = "Q pulses as D falls"
table      = "fall_constraint"
start      = { CLK = 0, D = 1, Q = 0 }
outcome    = "pulse"
delay_from = "CLK"

[[capacitance]]
pin  = "CLK"
hold = { D = 1 }

[[capacitance]]
pin  = "D"
hold = { CLK = 0 }
