# probe cell of linear capacitors, for the capacitance methods
name             = "cap_probe"
netlist          = "kit"
side_slew        = 0.05
capacitance_slew = 0.1

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "B"
direction = "input"

[[pin]]
name      = "Y"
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
name         = "a_to_y"
pin          = "Y"
related_pin  = "A"
timing_type  = "combinational"

[[arc.state]]
name   = "unused"
start  = { A = 0, B = 0, Y = 0 }
events = [
    { pin = "A", to = 1, Y = 1, measure = true },
    { pin = "A", to = 0, Y = 0, measure = true },
]

[[capacitance]]
pin  = "A"
hold = { B = 0 }

[[capacitance]]
pin  = "B"
hold = { A = 1 }
