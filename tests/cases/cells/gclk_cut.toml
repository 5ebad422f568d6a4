# ---------------------------------------------------------------------------
# gclk_cut  ideal clock gate whose late GCLK a short high phase cuts
# ---------------------------------------------------------------------------
name             = "gclk_cut"
netlist          = "kit"
side_slew        = 0.05
capacitance_slew = 0.1

[[pin]]
name      = "CLK"
direction = "input"
clock     = true

[[pin]]
name      = "GATE"
direction = "input"

[[pin]]
name           = "GCLK"
direction      = "output"
state_function = "(CLK*GATE)"

[[pg_pin]]
name         = "VGND"
pg_type      = "primary_ground"
voltage_name = "VGND"

[[pg_pin]]
name         = "VPWR"
pg_type      = "primary_power"
voltage_name = "VPWR"

[[arc]]
name         = "clk_to_gclk"
pin          = "GCLK"
related_pin  = "CLK"
timing_type  = "combinational"
timing_sense = "positive_unate"

[[arc.state]]
name   = "GATE high"
start  = { CLK = 0, GATE = 1, GCLK = 0 }
events = [
    { pin = "CLK", to = 1, GCLK = 1, measure = true },
    { pin = "CLK", to = 0, GCLK = 0, measure = true },
]

# CLK stays high for 2 ns after its ramp, so that GCLK is judged on whether
# it pulses at all and not on how late it comes.
[[constraint]]
name            = "gate_setup"
pin             = "GATE"
related_pin     = "CLK"
timing_type     = "setup_rising"
output          = "GCLK"
related_returns = true
return_after    = 2.0       # ns

[[constraint.state]]
name       = "enable"
table      = "rise_constraint"
start      = { CLK = 0, GATE = 0, GCLK = 0 }
outcome    = "pulse"
delay_from = "CLK"

[[constraint.state]]
name    = "disable"
table   = "fall_constraint"
start   = { CLK = 0, GATE = 1, GCLK = 0 }
outcome = "stand"

[[capacitance]]
pin  = "CLK"
hold = { GATE = 1 }

[[capacitance]]
pin  = "GATE"
hold = { CLK = 0 }
