# ---------------------------------------------------------------------------
# judge_probe  ideal outputs for the constraint judge's thresholds
# ---------------------------------------------------------------------------
name             = "judge_probe"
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
name      = "QF"
direction = "output"

[[pin]]
name      = "QS"
direction = "output"

[[pin]]
name      = "QP"
direction = "output"

[[pg_pin]]
name         = "VGND"
pg_type      = "primary_ground"
voltage_name = "VGND"

[[pg_pin]]
name         = "VPWR"
pg_type      = "primary_power"
voltage_name = "VPWR"

[[arc]]
name         = "clk_to_qp"
pin          = "QP"
related_pin  = "CLK"
timing_type  = "combinational"
timing_sense = "positive_unate"

[[arc.state]]
name   = "unused"
start  = { CLK = 0, D = 0, QP = 0 }
events = [
    { pin = "CLK", to = 1, QP = 1, measure = true },
    { pin = "CLK", to = 0, QP = 0, measure = true },
]

# QF captures D as CLK rises and keeps it
[[constraint]]
name        = "follow"
pin         = "D"
related_pin = "CLK"
timing_type = "setup_rising"
output      = "QF"

[[constraint.state]]
name       = "QF rises"
table      = "rise_constraint"
start      = { CLK = 0, D = 0, QF = 0 }
outcome    = "follow"
delay_from = "CLK"

[[constraint.state]]
name       = "QF falls"
table      = "fall_constraint"
start      = { CLK = 0, D = 1, QF = 1 }
outcome    = "follow"
delay_from = "CLK"

# QS leaves its low rail only while CLK is low, or with D
[[constraint]]
name            = "stand"
pin             = "D"
related_pin     = "CLK"
timing_type     = "hold_falling"
output          = "QS"
related_returns = true

[[constraint.state]]
name    = "QS stays low as D rises"
table   = "rise_constraint"
start   = { CLK = 1, D = 0, QS = 0 }
outcome = "stand"

[[constraint.state]]
name    = "QS stays low as D falls"
table   = "fall_constraint"
start   = { CLK = 1, D = 1, QS = 0 }
outcome = "stand"

# QP pulses with CLK
[[constraint]]
name            = "pulse"
pin             = "D"
related_pin     = "CLK"
timing_type     = "hold_rising"
output          = "QP"
related_returns = true

[[constraint.state]]
name       = "QP pulses as D rises"
table      = "rise_constraint"
start      = { CLK = 0, D = 0, QP = 0 }
outcome    = "pulse"
delay_from = "CLK"

[[constraint.state]]
name       = "QP pulses as D falls"
table      = "fall_constraint"
start      = { CLK = 0, D = 1, QP = 0 }
outcome    = "pulse"
delay_from = "CLK"

[[capacitance]]
pin  = "CLK"
hold = { D = 0 }

[[capacitance]]
pin  = "D"
hold = { CLK = 0 }
