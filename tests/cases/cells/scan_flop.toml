# ---------------------------------------------------------------------------
# scan_flop.toml  made-up scan flip-flop for ff and test_cell checks
# ---------------------------------------------------------------------------
name             = "scan_flop"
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
name      = "SI"
direction = "input"

[[pin]]
name      = "SE"
direction = "input"

[[pin]]
name      = "Q"
direction = "output"
function  = "IQ"

[[pg_pin]]
name         = "VGND"
pg_type      = "primary_ground"
voltage_name = "VGND"

[[pg_pin]]
name         = "VPWR"
pg_type      = "primary_power"
voltage_name = "VPWR"

[ff]
variables  = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "(D&!SE) | (SI&SE)"

[test_cell]
next_state  = "D"
signal_type = { SI = "test_scan_in", SE = "test_scan_enable", Q = "test_scan_out" }

# The first state leaves Q unknown until the first rising CLK stores D; the
# second starts from a known Q.
[[arc]]
name         = "clk_to_q"
pin          = "Q"
related_pin  = "CLK"
timing_type  = "rising_edge"
timing_sense = "non_unate"

[[arc.state]]
name   = "D selected, Q unknown"
start  = { CLK = 0, D = 1, SI = 0, SE = 0 }
events = [
    { pin = "CLK", to = 1, Q = 1 },
    { pin = "CLK", to = 0, Q = 1 },
    { pin = "D",   to = 0, Q = 1 },
    { pin = "CLK", to = 1, Q = 0, measure = true },
    { pin = "CLK", to = 0, Q = 0 },
    { pin = "D",   to = 1, Q = 0 },
    { pin = "CLK", to = 1, Q = 1, measure = true },
]

[[arc.state]]
name   = "SI selected, Q known"
start  = { CLK = 0, D = 0, SI = 0, SE = 1, Q = 0 }
events = [
    { pin = "SI",  to = 1, Q = 0 },
    { pin = "CLK", to = 1, Q = 1, measure = true },
    { pin = "CLK", to = 0, Q = 1 },
    { pin = "SI",  to = 0, Q = 1 },
    { pin = "CLK", to = 1, Q = 0, measure = true },
]

[[capacitance]]
pin  = "CLK"
hold = { D = 0, SI = 0, SE = 0 }

[[capacitance]]
pin  = "D"
hold = { CLK = 0, SI = 0, SE = 0 }

[[capacitance]]
pin  = "SI"
hold = { CLK = 0, D = 0, SE = 1 }

[[capacitance]]
pin  = "SE"
hold = { CLK = 0, D = 1, SI = 0 }
