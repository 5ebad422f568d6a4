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
// constrained slew in the template's order. Reports set it beside the
// project's own values; nothing written to a library comes from it.
std::optional<Table> kit_constraint_table(const liberty::Group& library, const std::string& cell,
                                          const std::string& pin, const std::string& related_pin,
                                          const std::string& timing_type, const std::string& table);

// The kit's value at a point of its grid, or nothing off the grid
std::optional<double> kit_value_at(const std::optional<Table>& table, double related, double constrained);

}  // namespace nodelle
