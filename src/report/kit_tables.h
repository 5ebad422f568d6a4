// ---------------------------------------------------------------------------
// kit_tables.h  kit constraint tables, read for comparison only
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>

#include "characterise/table.h"
#include "liberty/liberty.h"

namespace nodelle {

// The kit's table of one constraint timing group, as related slew by
// constrained slew in the template's order. A min_pulse_width table indexes
// the pin's own slew alone and comes back with index_2 empty and one value a
// row. Reports set it beside the project's own values; nothing written to a
// library comes from it.
std::optional<Table> kit_constraint_table(const liberty::Group& library, const std::string& cell,
                                          const std::string& pin, const std::string& related_pin,
                                          const std::string& timing_type, const std::string& table);

// The kit's value at a point of its grid, or nothing off the grid. A one-axis
// table matches on the related slew alone.
std::optional<double> kit_value_at(const std::optional<Table>& table, double related, double constrained);

// The header's time_unit in seconds
double kit_time_unit(const liberty::Group& library);

// Rail-to-rail time of a linear ramp with the given slew, from the header's
// slew thresholds and derate, in the slew's own unit
double kit_ramp_time(const liberty::Group& library, double slew, bool rising);

}  // namespace nodelle
